.subckt vs_bias ibias trim0 trim1 trim2 trim3 nbias nvdta vgin vrefo vrefz vdd vss
.include wires/vs_bias_wires.spice

* REFERENCE
* Every NMOS current cell below is one 1u x 2u finger, so the DAC steps stay binary without narrow single devices.
XMREF ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=16 as=4.18p ad=4p ps=10.4u pd=8u  ; 16 cells, 3.125 uA each from the 50 uA input

* NBIAS AND REPLICA FEED
XMFEED pbias ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=2.18p ad=2p ps=6.36u pd=4u   ; 8 cells, 25 uA
XMPB pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.18p ad=2p ps=6.36u pd=4u    ; long channel, low Vdsat for the replica headroom
XMPN nbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.72p ad=4p ps=10.4u pd=2u   ; x2, 50 uA
XMNB nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; shared unit diode

* VDTA TRIM DAC
XMFIX dfix ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=2.18p ad=2p ps=6.36u pd=4u     ; fixed half, 25 uA
XMB0 d0 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
XMB1 d1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.5p ps=3.36u pd=1u
XMB2 d2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.18p ad=1p ps=4.36u pd=2u
XMB3 d3 ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=2.18p ad=2p ps=6.36u pd=4u

* The fixed leg gets an always-on switch so that every leg sees the same drain drop.
XMSF pdac vdd dfix vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u  ; drop under 10 mV at 36 uA
XMS0 pdac trim0 d0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
XMS1 pdac trim1 d1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
XMS2 pdac trim2 d2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
XMS3 pdac trim3 d3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u

XMPD pdac pdac vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.72p ad=4p ps=10.4u pd=2u    ; 25 to 72 uA
XMPV nvdta pdac vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.72p ad=4p ps=10.4u pd=2u
XMNV nvdta nvdta vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; shared unit diode

* GATE BIAS REPLICA
* vgin sits one input-pair Vgs above a fixed drop, so the input tails keep their Vds over the corners.
XMPR vgin pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.72p ad=4p ps=10.4u pd=2u    ; 50 uA
XMREP vgin vgin srep vss sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u  ; half an input finger at its current density
XRREP srep vss vss rppd w=1u l=23u       ; 6 kohm, 0.3 V of tail Vds
XCGIN vgin vss cap_cmim w=30u l=30u      ; filters replica noise ahead of the gate resistors

* COMMON-MODE REFERENCES
* Both references are fixed fractions of vdd (2/3 and 5/8), so the PMOS loads keep their Vds at low supply.
XRD1 vdd vrefo vss rhigh w=0.5u l=62u
XRD2 vrefo vrefz vss rhigh w=0.5u l=7.7u
XRD3 vrefz vss vss rhigh w=0.5u l=115u
XCRO vrefo vss cap_cmim w=20u l=20u
XCRZ vrefz vss cap_cmim w=20u l=20u

XWIRES ibias nbias nvdta vgin vrefo vrefz pbias pdac vss vs_bias_wires
.ends vs_bias
