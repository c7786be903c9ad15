vari-slope monitor comparator and threshold DAC power, clocked at 100 MHz
VDD vdd 0 {vdd}

* NBIAS
* As vs_bias makes it: a 4u x 0.5u diode carrying 50 uA, fed from ground so that no supply
* source counts it.
IBIAS 0 nbias 50u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SIGNAL
* Buffer outputs at their common mode with a 60 mVppd sine at 23 MHz, so the decisions vary.
VCORE core 0 {2*vdd/3}
XREP core core repp repn vdd 0 vs_buffer
BCM cm 0 V = (V(repp)+V(repn))/2
VS sig 0 sin(0 30m 23meg)
BINP inp 0 V = V(cm)+V(sig)/2
BINN inn 0 V = V(cm)-V(sig)/2

* CLOCK AND THRESHOLD
* Code 16 on the 320 mV range, the sign toggled after each falling clock edge. The pins are driven
* by ideal sources, so their charging is left to the logic's own power.
VCLK clk 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
VSIGN sign 0 pulse(0 {vdd} 10.1n 30p 30p 9.97n 20n)
VEN en 0 {vdd}
VLO lo 0 0
XDAC lo lo lo lo en lo lo lo en sign en refp refn nbias vmon 0 vs_thdac
XDUT inp inn refp refn clk en hit vmon 0 vs_comparator
VMON vdd vmon 0
CHIT hit 0 10f

.control
tran 5p 1.2u
let supply = v(vdd)*i(vmon)
linearize supply
wrdata supply.txt supply
.endc
.end
