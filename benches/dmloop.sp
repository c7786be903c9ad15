vari-slope differential gyrator loop broken at the gmS gates
.param code=0
.param reach=0
.param vprobe=0 iprobe=0
.include ../cells/vari_slope.spice
.include leaves.spice
XCORE op on zp zn zgp zgn cmo cmo cmz cmz nvdta nbias vrefo vrefz reach0 reach1 pd vdd 0 vs_core

* ANTISYMMETRIC PROBES, Z SIDE FIRST
VDP zp zgp dc 0 ac {vprobe}
VDN zn zgn dc 0 ac {vprobe} 180
IDP 0 zp dc 0 ac {iprobe}
IDN 0 zn dc 0 ac {iprobe} 180

.control
* Half the difference of the two sides is the half-circuit probe of one side.
alterparam vprobe=1
reset
ac dec 40 1k 10g
let vx = (v(zp)-v(zn))/2
let ix = (i(vdp)-i(vdn))/2
wrdata dm_voltage.txt vx ix
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 40 1k 10g
let vx = (v(zp)-v(zn))/2
let ix = (i(vdp)-i(vdn))/2
wrdata dm_current.txt vx ix
.endc
.end
