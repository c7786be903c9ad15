vari-slope ring oscillator start, stop and current with en low
.include ../cells/vs_ring.spice

* SUPPLY AND BIAS
* The bias diode has a supply of its own, so vdd carries the ring's current alone.
VDD vdd 0 {vdd}
VB vb 0 {vdd}
IBIAS vb nbias 50u
XMNB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* EN
* Twelve runs of 150 ns plus 1.37 ns a run, so that en falls at phases spread over the
* period at every corner, then 2 us with en low.
.param step=1.37n
VEN en 0 pwl(0 0
+ 200n 0 200.05n {vdd} {350n+0*step} {vdd} {350.05n+0*step} 0
+ 500n 0 500.05n {vdd} {650n+1*step} {vdd} {650.05n+1*step} 0
+ 800n 0 800.05n {vdd} {950n+2*step} {vdd} {950.05n+2*step} 0
+ 1100n 0 1100.05n {vdd} {1250n+3*step} {vdd} {1250.05n+3*step} 0
+ 1400n 0 1400.05n {vdd} {1550n+4*step} {vdd} {1550.05n+4*step} 0
+ 1700n 0 1700.05n {vdd} {1850n+5*step} {vdd} {1850.05n+5*step} 0
+ 2000n 0 2000.05n {vdd} {2150n+6*step} {vdd} {2150.05n+6*step} 0
+ 2300n 0 2300.05n {vdd} {2450n+7*step} {vdd} {2450.05n+7*step} 0
+ 2600n 0 2600.05n {vdd} {2750n+8*step} {vdd} {2750.05n+8*step} 0
+ 2900n 0 2900.05n {vdd} {3050n+9*step} {vdd} {3050.05n+9*step} 0
+ 3200n 0 3200.05n {vdd} {3350n+10*step} {vdd} {3350.05n+10*step} 0
+ 3500n 0 3500.05n {vdd} {3650n+11*step} {vdd} {3650.05n+11*step} 0)
VD0 dither0 0 0
VD1 dither1 0 0

XDUT en dither0 dither1 clk nbias vdd 0 vs_ring
CCLK clk 0 50f

.control
save v(clk) v(en) vdd#branch
tran 20p 5800n
let supply = -i(vdd)
wrdata start.txt v(clk) v(en) supply
.endc
.end
