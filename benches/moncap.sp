vari-slope monitor input capacitance a side, in reset and after a decision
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
* inp carries the small signal and is 20 mV above inn, so the decision is known. The route from
* the buffer outputs to the comparator is taken as 4 fF a side.
BINP inq 0 V = V(cm)+10m
BINN inn 0 V = V(cm)-10m
VAC inp inq dc 0 ac 1
CWP inp 0 4f
CWN inn 0 4f

* CLOCK AND THRESHOLD
VCSEL csel 0 0
BCLK clk 0 V = {vdd}*V(csel)
VEN en 0 {vdd}
VLO lo 0 0
XDAC lo lo lo lo lo lo lo lo lo lo en refp refn nbias vdd 0 vs_thdac
XDUT inp inn refp refn clk en hit vdd 0 vs_comparator

.nodeset v(xdut.o2)=1 v(xdut.o1)=0
.control
op
ac lin 1 100meg 100meg
wrdata reset.txt i(vac)
alter vcsel dc = 1
op
ac lin 1 100meg 100meg
wrdata decided.txt i(vac)
.endc
.end
