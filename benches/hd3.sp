vari-slope third harmonic at 200 mVppd on the pins
.param code=15
.param reach=0
.param emf=0.1
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0 ac 0.5 sin(0 {emf} 10meg)
VSN cm sn dc 0 ac 0.5 sin(0 {emf} 10meg)

.control
* Each side of the source swings emf, set from the pin gain for 200 mVppd across the pins.
ac lin 1 10meg 10meg
let pins = abs(v(inp,inn))
let emf = 0.05/pins
alterparam emf = $&emf
reset
tran 0.25n 3u 0 0.5n
linearize
wrdata hd3.txt v(outp,outn) v(inp,inn)
wrdata node.txt v(xdut.op,xdut.on)
.endc
.end
