vari-slope third harmonic of the output followers alone, 200 mVppd at the core's output common mode
.param swing=0.05
VDD vdd 0 {vdd}

* INPUTS
* The core's CMFB holds its outputs at vrefo, two thirds of vdd.
VCM cm 0 {2*vdd/3}
VIP inp cm dc 0 sin(0 {swing} 10meg)
VIN cm inn dc 0 sin(0 {swing} 10meg)

* DEVICE AND SLICER LOAD
XDUT inp inn outp outn vdd 0 vs_buffer
CLP outp 0 50f
CLN outn 0 50f

.control
tran 0.25n 1.5u 0 0.5n
linearize
wrdata bufferhd3.txt v(outp,outn) v(inp,inn)
.endc
.end
