.subckt vs_cmfb senp senn vref ctl nbias vdd vss

* INPUT QUAD
XM1 dsen senp s1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 8 um2 for about 1 mV offset
XM2 dsen senn s1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM3 ctl vref s2 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4 ctl vref s2 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRDEG s1 s2 vss rppd w=1u l=5.5u      ; 1.4 kohm sets the loop transconductance

* TAILS
XMT1 s1 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 unit of the bias input
XMT2 s2 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MIRROR LOAD
* ctl is the reference-side drain, so a rising sense voltage raises ctl and cuts the load current.
XMD1 dsen dsen vdd vdd sg13_lv_pmos w=30u l=0.5u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u  ; VSG near the controlled loads' own
XMD2 ctl dsen vdd vdd sg13_lv_pmos w=30u l=0.5u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u

.ends vs_cmfb
