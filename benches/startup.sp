vari-slope start-up from zero and from the CMFB controls at the rail
.param code=0
.param rail=0
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0
VSN cm sn dc 0
.ic v(xdut.cmo)={rail*vdd} v(xdut.cmz)={rail*vdd}

.control
op
let supply = -i(vdd)
wrdata op.txt supply v(xdut.nbias) v(xdut.nvdta) v(xdut.xin.sp) v(xdut.xin.sn)
alter vdd pwl = [ 0 0 1u $&v(vdd) ]
alter ibias pwl = [ 0 0 1u 50u ]
tran 20n 60u uic
linearize
let outcm = (v(xdut.op)+v(xdut.on))/2
let zcm = (v(xdut.zp)+v(xdut.zn))/2
let gatecm = (v(xdut.xin.gp)+v(xdut.xin.gn))/2
let supply = -i(vdd)
wrdata zero.txt outcm v(xdut.vrefo) zcm v(xdut.vrefz) gatecm v(xdut.vgin) supply v(xdut.nbias) v(xdut.nvdta) v(xdut.xin.sp) v(xdut.xin.sn)
alterparam rail=1
reset
alter vdd pwl = [ 0 0 1u $&op1.v(vdd) ]
alter ibias pwl = [ 0 0 1u 50u ]
tran 20n 60u uic
linearize
let outcm = (v(xdut.op)+v(xdut.on))/2
let zcm = (v(xdut.zp)+v(xdut.zn))/2
let gatecm = (v(xdut.xin.gp)+v(xdut.xin.gn))/2
let supply = -i(vdd)
wrdata rail.txt outcm v(xdut.vrefo) zcm v(xdut.vrefz) gatecm v(xdut.vgin) supply v(xdut.nbias) v(xdut.nvdta) v(xdut.xin.sp) v(xdut.xin.sn)
.endc
.end
