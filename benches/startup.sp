vari-slope start-up from zero and from the CMFB controls at the rail
.param code=0
.param reach=0
.param rail=0
.include ../cells/vari_slope.spice
.include leaves.spice
XCORE op on zp zn zp zn cmo cmo cmz cmz nvdta nbias vrefo vrefz reach0 reach1 pd vdd 0 vs_core

* RAIL HOLD
* Bench PMOS switches pull cmo and cmz to vdd through the supply ramp and let go at 2 us.
* With rail=0 their gates sit at the final supply from the start, so they never conduct.
VHOLD hold 0 pwl(0 {(1-rail)*vdd} 2u {(1-rail)*vdd} 2.1u {vdd})
XHO cmo hold vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XHZ cmz hold vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.control
op
let supply = -i(vdd)
wrdata op.txt supply v(nbias) v(nvdta) v(xin.sp) v(xin.sn)
alter vdd pwl = [ 0 0 1u $&v(vdd) ]
alter ibias pwl = [ 0 0 1u 50u ]
tran 20n 60u uic
linearize
let outcm = (v(op)+v(on))/2
let zcm = (v(zp)+v(zn))/2
let gatecm = (v(xin.gp)+v(xin.gn))/2
let supply = -i(vdd)
wrdata zero.txt outcm v(vrefo) zcm v(vrefz) gatecm v(vgin) supply v(nbias) v(nvdta) v(xin.sp) v(xin.sn)
alterparam rail=1
reset
alter vdd pwl = [ 0 0 1u $&op1.v(vdd) ]
alter ibias pwl = [ 0 0 1u 50u ]
tran 20n 60u uic
linearize
let outcm = (v(op)+v(on))/2
let zcm = (v(zp)+v(zn))/2
let gatecm = (v(xin.gp)+v(xin.gn))/2
let supply = -i(vdd)
wrdata rail.txt outcm v(vrefo) zcm v(vrefz) gatecm v(vgin) supply v(nbias) v(nvdta) v(xin.sp) v(xin.sn)
.endc
.end
