vari-slope ring oscillator sampling phase over 1024 periods of the seeded dither pattern
.include ../cells/vs_ring.spice

* SUPPLY AND BIAS
* The bias diode has a supply of its own, so vdd carries the ring's current alone.
VDD vdd 0 {vdd}
VB vb 0 {vdd}
IBIAS vb nbias 50u
XMNB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

VEN en 0 pwl(0 0 50n 0 50.05n {vdd})
XDUT en dither0 dither1 clk nbias vdd 0 vs_ring
CCLK clk 0 50f

* DITHER REGISTER
* The search logic's 16-bit Fibonacci LFSR, fb = s15 ^ s13 ^ s12 ^ s10 shifted in at s0 on
* every clk rising edge from the seed 16'hACE1, with dither0 = s0 and dither1 = s1. The bridges
* switch at mid-supply with the edges of a small standard-cell flop.
AADC [clk] [clkd] clkin
AS0 fb clkd NULL NULL s0 NULL one
AS1 s0 clkd NULL NULL s1 NULL zero
AS2 s1 clkd NULL NULL s2 NULL zero
AS3 s2 clkd NULL NULL s3 NULL zero
AS4 s3 clkd NULL NULL s4 NULL zero
AS5 s4 clkd NULL NULL s5 NULL one
AS6 s5 clkd NULL NULL s6 NULL one
AS7 s6 clkd NULL NULL s7 NULL one
AS8 s7 clkd NULL NULL s8 NULL zero
AS9 s8 clkd NULL NULL s9 NULL zero
AS10 s9 clkd NULL NULL s10 NULL one
AS11 s10 clkd NULL NULL s11 NULL one
AS12 s11 clkd NULL NULL s12 NULL zero
AS13 s12 clkd NULL NULL s13 NULL one
AS14 s13 clkd NULL NULL s14 NULL zero
AS15 s14 clkd NULL NULL s15 NULL one
AX1 [s15 s13] x1 xor
AX2 [x1 s12] x2 xor
AX3 [x2 s10] fb xor
ADAC [s0 s1] [dither0 dither1] dout
.model clkin adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model one d_dff(clk_delay=150p ic=1)
.model zero d_dff(clk_delay=150p ic=0)
.model xor d_xor(rise_delay=30p fall_delay=30p)
.model dout dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)

.control
save v(clk) v(dither0) v(dither1) v(en)
tran 50p 14u
wrdata phase.txt v(clk) v(dither0) v(dither1) v(en)
.endc
.end
