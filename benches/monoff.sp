vari-slope monitor supply current with en low
VDD vdd 0 {vdd}

* NBIAS
* As vs_bias makes it: a 4u x 0.5u diode carrying 50 uA, fed from ground so that no supply
* source counts it. The equalizer stays on while the monitor is off.
IBIAS 0 nbias 50u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUTS
VCORE core 0 {2*vdd/3}
XREP core core repp repn vdd 0 vs_buffer

* PINS
* en and the stopped clock low; the code, range and sign pins all low, then all high.
VPIN pinsel 0 0
BPIN pins 0 V = {vdd}*V(pinsel)
VLO lo 0 0
XDAC pins pins pins pins pins pins pins pins pins pins lo refp refn nbias vmon 0 vs_thdac
XDUT repp repn refp refn lo lo hit vmon 0 vs_comparator
VMON vdd vmon 0

.control
tran 1n 400n
linearize i(vmon)
wrdata low.txt i(vmon)
alter vpin dc = 1
tran 1n 400n
linearize i(vmon)
wrdata high.txt i(vmon)
.endc
.end
