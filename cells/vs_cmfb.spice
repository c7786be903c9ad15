.subckt vs_cmfb senp senn vref ctl nbias vdd vss

* INPUT QUAD
XM1 dsen senp s1 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; W/L of 2, so VGS - VDsat stays large when cmo sits low
XM2 dsen senn s1 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 ctl vref s2 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 ctl vref s2 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRDEG s1 s2 vss rppd w=1u l=5.5u      ; 1.4 kohm sets the loop transconductance

* TAILS
XMT1 s1 nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half a unit, for a low quad VDsat
XMT2 s2 nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MIRROR LOAD
* ctl is the reference-side drain, so a rising sense voltage raises ctl and cuts the load current.
XMD1 dsen dsen vdd vdd sg13_lv_pmos w=15u l=0.5u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u  ; dsen near cmo at the slow corners
XMD2 ctl dsen vdd vdd sg13_lv_pmos w=15u l=0.5u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u

.ends vs_cmfb
