vari-slope monitor decision time at half an LSB of the 160 mV range
.param overdrive=0.3125m
VDD vdd 0 {vdd}

* NBIAS
* As vs_bias makes it: a 4u x 0.5u diode carrying 50 uA.
IBIAS 0 nbias 50u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SIGNAL COMMON MODE
* A vs_buffer with the core's output common mode on its inputs sets the comparator inputs at the
* buffer outputs' common mode of the corner.
VCORE core 0 {2*vdd/3}
XREP core core repp repn vdd 0 vs_buffer
BCM cm 0 V = (V(repp)+V(repn))/2

* INPUTS
* The overdrive changes sign in the middle of each low half of the clock, so every decision
* differs from the one before and hit toggles.
VD vd 0 pulse({-overdrive} {overdrive} 1n 20p 20p 9.98n 20n)
BINP inp 0 V = V(cm)+V(vd)/2
BINN inn 0 V = V(cm)-V(vd)/2

* CLOCK
VCLK clk 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
VEN en 0 {vdd}

* THRESHOLD AT CODE 0
VLO lo 0 0
XDAC lo lo lo lo lo lo lo lo lo lo en refp refn nbias vdd 0 vs_thdac
XDUT inp inn refp refn clk en hit vdd 0 vs_comparator
CHIT hit 0 10f

.control
tran 2p 125n
linearize v(clk) v(hit) v(vd)
wrdata decide.txt v(clk) v(hit) v(vd)
.endc
.end
