.subckt vs_buffer inp inn outp outn vdd vss

* FOLLOWERS
* Short, because the follower gates load the output node. At 20 um2 their offset, referred
* through the low DC gain, is about 1.5 mV of the 3 mV sigma.
XMP vdd inp outp vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMN vdd inn outn vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* SINKS
XRP outp vss vss rppd w=8u l=32u   ; 1.05 kohm
XRN outn vss vss rppd w=8u l=32u
.ends vs_buffer
