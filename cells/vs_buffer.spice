.subckt vs_buffer inp inn outp outn vdd vss

* FOLLOWERS
* Short, because the follower gates load the output node. Their offset is referred through the
* low DC gain: at 28 um2 the whole circuit's sigma over 100 samples is 2.84 mV, against 3.01 mV
* at 20 um2 (tt, code 8), and the drawn macro's gap margin at 500 MHz pays for the 20 fF a
* side of gate that the larger area adds.
XMP vdd inp outp vss sg13_lv_nmos w=56u l=0.5u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMN vdd inn outn vss sg13_lv_nmos w=56u l=0.5u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* SINKS
XRP outp vss vss rppd w=8u l=32u   ; 1.05 kohm
XRN outn vss vss rppd w=8u l=32u
.ends vs_buffer
