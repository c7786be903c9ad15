vari-slope ac gain at one trim code
.param code=8
.param reach=0
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0 ac 0.5
VSN cm sn dc 0 ac 0.5

.control
ac dec 40 100k 1g
let gain = v(outp,outn)/v(inp,inn)
wrdata gain.txt gain
.endc
.end
