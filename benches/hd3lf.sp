vari-slope third harmonic at 200 mVppd on the pins, 1 MHz
.param code=15
.param reach=0
.param emf=0.1
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0 ac 0.5 sin(0 {emf} 1meg)
VSN cm sn dc 0 ac 0.5 sin(0 {emf} 1meg)

.control
* Each side of the source swings emf, set from the pin gain for 200 mVppd across the pins.
ac lin 1 1meg 1meg
let pins = abs(v(inp,inn))
let emf = 0.05/pins
alterparam emf = $&emf
reset
* 10 us lets the input coupling settle, 10 more are measured.
tran 4n 20u 0 4n
linearize
wrdata hd3lf.txt v(outp,outn) v(inp,inn)
.endc
.end
