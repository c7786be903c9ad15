vari-slope Z-node common-mode loop of the core alone
.param code=0
.param reach=0
.param vz=0 iz=0
VDD vdd 0 {vdd}

* BIAS CURRENTS INTO DIODES AS IN VS_BIAS
IBN vdd nbias 50u
XMNB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
IBV vdd nvdta {50u*(0.5+code/16)}
XMNV nvdta nvdta 0 0 sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* REFERENCES AS IN VS_BIAS
XMDIV dtop 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD1 dtop vrefz 0 rhigh w=0.5u l=24.44u b=1
XRD2 vrefz vrefo 0 rhigh w=0.5u l=5.66u b=1
XRD3 vrefo 0 0 rhigh w=0.5u l=30.165u b=3
XCRO vrefo 0 cap_cmim w=20u l=20u
XCRZ vrefz 0 cap_cmim w=20u l=20u

* INPUT PAIR CURRENT AND BUFFER GATES ON THE OUTPUT PAIR
XMTP op nbias 0 0 sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
XMTN on nbias 0 0 sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
CBP op 0 50f
CBN on 0 50f

* MODE PINS
VR0 reach0 0 0
VR1 reach1 0 0
VPD pd 0 0

XCORE op on zp zn zp zn cmo cmo cmz cmza nvdta nbias vrefo vrefz reach0 reach1 pd vdd 0 vs_core

* PROBE, AMPLIFIER OUTPUT SIDE FIRST
VPZ cmza cmz dc 0 ac {vz}
IPZ 0 cmza dc 0 ac {iz}

.control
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
