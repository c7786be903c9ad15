vari-slope power-down current and wake
.param code=15
.param reach=0
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0
VSN cm sn dc 0

.control
op
let supply = -i(vdd)
wrdata op.txt supply v(xdut.nbias) v(xdut.nvdta) v(xdut.xin.sp) v(xdut.xin.sn)

* POWER-DOWN FROM 1 US TO 11 US
* ibias follows pd, as the chip's bias generator powers down with the IP.
alter vpd pwl = [ 0 0 1u 0 1.01u $&v(vdd) 11u $&v(vdd) 11.01u 0 ]
alter ibias pwl = [ 0 50u 1u 50u 1.01u 0 11u 0 11.01u 50u ]
tran 20n 51u
linearize
let outcm = (v(xdut.op)+v(xdut.on))/2
let zcm = (v(xdut.zp)+v(xdut.zn))/2
let gatecm = (v(xdut.xin.gp)+v(xdut.xin.gn))/2
let supply = -i(vdd)
wrdata pd.txt outcm v(xdut.vrefo) zcm v(xdut.vrefz) gatecm v(xdut.vgin) supply v(xdut.nbias) v(xdut.nvdta) v(xdut.xin.sp) v(xdut.xin.sn) v(pd)
.endc
.end
