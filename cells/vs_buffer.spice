.subckt vs_buffer inp inn outp outn vdd vss
.include wires/vs_buffer_wires.spice

* FOLLOWERS
* Small and short, because the follower gates load the output node. At 12 um2 their offset share
* is still small next to the input pair, since the output is referred through the DC gain.
XMP vdd inp outp vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMN vdd inn outn vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* SINKS
XRP outp vss vss rppd w=8u l=32u   ; 1.05 kohm
XRN outn vss vss rppd w=8u l=32u

XWIRES inp inn outp outn vss vs_buffer_wires
.ends vs_buffer
