vari-slope reach switches and segments over the corners
.param code=8
.param reach=0
VDD vdd 0 {vdd}

* SWITCHES AS IN VS_CORE
* Each switch conducts from zmid, at vrefz (0.73 vdd), with its gate at vss and its body at vdd,
* and drops 1 mV.
VZMID zmid 0 {0.73*vdd}
VRA ra 0 {0.73*vdd-1m}
VRB rb 0 {0.73*vdd-1m}
XSAP ra 0 zmid vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XSBP rb 0 zmid vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* SEGMENTS AND R_Z AS IN VS_CORE
VSA sa 0 1m
VSB sb 0 1m
VRZ sz 0 1m
XRAP sa 0 0 rppd w=1u l=24.18u
XRBP sb 0 0 rppd w=1u l=9.02u
XRZP sz 0 0 rppd w=1u l=17u

.control
op
let switch_a = 1m/i(vra)
let switch_b = 1m/i(vrb)
let segment_a = -1m/i(vsa)
let segment_b = -1m/i(vsb)
let sense = -1m/i(vrz)
print switch_a switch_b segment_a segment_b sense
.endc
.end
