vari-slope common modes held by both CMFB loops
.param code=0
.param reach=0
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0
VSN cm sn dc 0

.control
op
let outcm = (v(xdut.op)+v(xdut.on))/2
let zcm = (v(xdut.zp)+v(xdut.zn))/2
wrdata cm.txt outcm v(xdut.vrefo) zcm v(xdut.vrefz) v(xdut.cmo) v(xdut.cmz)
.endc
.end
