vari-slope ring oscillator period and power at each dither state
.include ../cells/vs_ring.spice

* SUPPLY AND BIAS
* The bias diode has a supply of its own, so vdd carries the ring's current alone.
VDD vdd 0 {vdd}
VB vb 0 {vdd}
IBIAS vb nbias 50u
XMNB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DITHER STATES 00, 01, 10 AND 11, 500 NS EACH
VEN en 0 pwl(0 0 50n 0 50.05n {vdd})
VD0 dither0 0 pwl(0 0 550n 0 550.05n {vdd} 1050n {vdd} 1050.05n 0 1550n 0 1550.05n {vdd})
VD1 dither1 0 pwl(0 0 1050n 0 1050.05n {vdd})

XDUT en dither0 dither1 clk nbias vdd 0 vs_ring
CCLK clk 0 50f

.control
save v(clk) v(dither0) v(dither1) v(vdd) vdd#branch
tran 20p 2050n
let supply = -v(vdd)*i(vdd)
wrdata freq.txt v(clk) v(dither0) v(dither1) supply
.endc
.end
