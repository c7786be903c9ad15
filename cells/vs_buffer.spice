.subckt vs_buffer inp inn outp outn vdd vss
.include wires/vs_buffer_wires.spice

* FOLLOWERS
* Keep the 150 um2 gate area, because the follower pair sets a share of the offset budget.
XMP vdd inp outp vss sg13_lv_nmos w=68u l=2.2u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u
XMN vdd inn outn vss sg13_lv_nmos w=68u l=2.2u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u

* SINKS
XRP outp vss vss rppd w=8u l=32u   ; 1.05 kohm
XRN outn vss vss rppd w=8u l=32u

XWIRES inp inn outp outn vss vs_buffer_wires
.ends vs_buffer
