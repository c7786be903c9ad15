.subckt vs_cmfbz senp senn vref ctl nbias vdd vss

* INPUT QUAD
XM1 dsen senp s1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 16 um2, for the Z loop's gain and offset
XM2 dsen senn s1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM3 ctl vref s2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM4 ctl vref s2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XRDEG s1 s2 vss rppd w=1u l=2.75u     ; 790 ohm, half of vs_cmfb's, for more loop gain

* TAILS
XMT1 s1 nbias vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; 1 nvdta unit
XMT2 s2 nbias vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* MIRROR LOAD
* ctl is the reference-side drain, so a rising sense voltage raises ctl and cuts the load current.
XMD1 dsen dsen vdd vdd sg13_lv_pmos w=102u l=0.5u ng=17 as=20.28p ad=20.28p ps=114.76u pd=114.76u  ; as XMCZD, so ctl sits near dsen
XMD2 ctl dsen vdd vdd sg13_lv_pmos w=102u l=0.5u ng=17 as=20.28p ad=20.28p ps=114.76u pd=114.76u

.ends vs_cmfbz
