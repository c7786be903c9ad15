vari-slope monitor comparator offset, from the trip point of a slow input ramp
VDD vdd 0 {vdd}

* SIGNAL COMMON MODE
VCORE core 0 {2*vdd/3}
XREP core core repp repn vdd 0 vs_buffer
BCM cm 0 V = (V(repp)+V(repn))/2

* INPUTS
* The thresholds sit at the common mode, so the trip point is the offset. The input ramps from
* -20 mV to +20 mV over 200 decisions at 250 MHz, 0.2 mV a decision.
VD vd 0 pwl(0 -20m 802n 20m)
BINP inp 0 V = V(cm)+V(vd)/2
BINN inn 0 V = V(cm)-V(vd)/2
VCLK clk 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
VEN en 0 {vdd}
XDUT inp inn cm cm clk en hit vdd 0 vs_comparator
CHIT hit 0 10f

.control
tran 5p 802n
linearize v(clk) v(hit) v(vd)
wrdata ramp.txt v(clk) v(hit) v(vd)
.endc
.end
