vari-slope reach changes and power-down cycles
.param code=0
.param reach=0
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0
VSN cm sn dc 0

.control
op
let supply = -i(vdd)
wrdata op.txt supply v(xdut.nbias) v(xdut.nvdta) v(xdut.xin.sp) v(xdut.xin.sn)

* MODE SEQUENCE
* Reach 0 to 3 at 0.5 us and back at 6.5 us, then pd high from 12.5 to 16.5 us and from 48.5
* to 52.5 us. ibias follows pd, as the chip's bias generator powers down with the IP. Each
* window is a little longer than its row's limit, so a slower return is reported, not cut off.
let high = v(vdd)
alter vr0 pwl = [ 0 0 0.5u 0 0.51u $&high 6.5u $&high 6.51u 0 ]
alter vr1 pwl = [ 0 0 0.5u 0 0.51u $&high 6.5u $&high 6.51u 0 ]
alter vpd pwl = [ 0 0 12.5u 0 12.51u $&high 16.5u $&high 16.51u 0 48.5u 0 48.51u $&high 52.5u $&high 52.51u 0 ]
alter ibias pwl = [ 0 50u 12.5u 50u 12.51u 0 16.5u 0 16.51u 50u 48.5u 50u 48.51u 0 52.5u 0 52.51u 50u ]
tran 20n 84.5u
linearize
let outcm = (v(xdut.op)+v(xdut.on))/2
let zcm = (v(xdut.zp)+v(xdut.zn))/2
let gatecm = (v(xdut.xin.gp)+v(xdut.xin.gn))/2
let supply = -i(vdd)
wrdata modes.txt outcm v(xdut.vrefo) zcm v(xdut.vrefz) gatecm v(xdut.vgin) supply v(xdut.nbias) v(xdut.nvdta) v(xdut.xin.sp) v(xdut.xin.sn) v(reach0) v(reach1) v(pd)
.endc
.end
