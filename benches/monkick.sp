vari-slope monitor kickback on the buffer outputs
VDD vdd 0 {vdd}

* NBIAS
* As vs_bias makes it: a 4u x 0.5u diode carrying 50 uA.
IBIAS 0 nbias 50u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BUFFER AND SLICER LOAD
* The core's outputs sit at two thirds of vdd. The differential input steps through 0, +20 mV,
* -20 mV and +300 mV, four clock cycles each, changing 1 ns after a falling clock edge.
VCORE core 0 {2*vdd/3}
VSTEP step 0 pwl(0 0 41n 0 41.02n 20m 81n 20m 81.02n -20m 121n -20m 121.02n 300m)
BIP corep 0 V = V(core)+V(step)/2
BIN coren 0 V = V(core)-V(step)/2
XBUF corep coren outp outn vdd 0 vs_buffer
CLP outp 0 50f
CLN outn 0 50f

* THRESHOLD
* Code 16 on the 160 mV range (10 mV), its sign toggled 0.1 ns after each falling clock edge,
* as a register on the falling edge would.
VCLK clk 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
VSIGN sign 0 pulse(0 {vdd} 10.1n 30p 30p 9.97n 20n)
VEN en 0 {vdd}
VLO lo 0 0
XDAC lo lo lo lo en lo lo lo lo sign en refp refn nbias vdd 0 vs_thdac
XDUT outp outn refp refn clk en hit vdd 0 vs_comparator
CHIT hit 0 10f

.control
tran 2p 165n
linearize v(clk) v(outp) v(outn)
wrdata kick.txt v(clk) v(outp)-v(outn)
.endc
.end
