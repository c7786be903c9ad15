vari-slope common-mode loops broken by Tian probes
.param code=0
.param reach=0
.param vout=0 iout=0 vz=0 iz=0
.include ../cells/vari_slope.spice
.include leaves.spice
XCORE op on zp zn zp zn cmo cmoa cmz cmza nvdta nbias vrefo vrefz reach0 reach1 pd vdd 0 vs_core

* PROBES, AMPLIFIER OUTPUT SIDE FIRST
VPO cmoa cmo dc 0 ac {vout}
IPO 0 cmoa dc 0 ac {iout}
VPZ cmza cmz dc 0 ac {vz}
IPZ 0 cmza dc 0 ac {iz}

.control
alterparam vout=1
reset
ac dec 40 1k 10g
wrdata out_voltage.txt v(cmoa) i(vpo)
alterparam vout=0
alterparam iout=1
reset
ac dec 40 1k 10g
wrdata out_current.txt v(cmoa) i(vpo)
alterparam iout=0
alterparam vz=1
reset
ac dec 40 1k 10g
wrdata z_voltage.txt v(cmza) i(vpz)
alterparam vz=0
alterparam iz=1
reset
ac dec 40 1k 10g
wrdata z_current.txt v(cmza) i(vpz)
.endc
.end
