vari-slope threshold swap settling at the ring's fastest clock, 180 MHz
VDD vdd 0 {vdd}

* NBIAS
* As vs_bias makes it: a 4u x 0.5u diode carrying 50 uA.
IBIAS 0 nbias 50u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SIGNAL
VCORE core 0 {2*vdd/3}
XREP core core repp repn vdd 0 vs_buffer
BCM cm 0 V = (V(repp)+V(repn))/2
BINP inp 0 V = V(cm)+5m
BINN inn 0 V = V(cm)-5m

* CLOCK AND SIGN
* Held for 20 ns with sign low, then 180 MHz with the sign toggled 0.1 ns after each falling edge,
* which leaves half a period to settle. A register on the rising edge would leave a whole one.
.param period=5.556n
VCLK clk 0 pulse(0 {vdd} 20n 30p 30p {period/2-30p} {period})
VSIGN sign 0 pulse(0 {vdd} {20n+period/2+0.1n} 30p 30p {period-30p} {2*period})
VEN en 0 {vdd}

* FULL SCALE
VRSEL rsel 0 1
BR range 0 V = {vdd}*V(rsel)
XDAC en en en en en en en en range sign en refp refn nbias vdd 0 vs_thdac
XDUT inp inn refp refn clk en hit vdd 0 vs_comparator

.control
tran 2p 80n
linearize v(clk) v(sign) v(refp) v(refn)
wrdata high.txt v(clk) v(sign) v(refp)-v(refn)
alter vrsel dc = 0
tran 2p 80n
linearize v(clk) v(sign) v(refp) v(refn)
wrdata low.txt v(clk) v(sign) v(refp)-v(refn)
.endc
.end
