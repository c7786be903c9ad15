.subckt vs_bias ibias trim0 trim1 trim2 trim3 pd nbias nvdta vgin vrefo vrefz vdd vss

* REFERENCE
* Every NMOS current cell is one 1u x 2u finger, so the DAC legs stay binary without narrow devices.
XMREF ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u  ; 16 cells

* NBIAS
XMFEED pbias ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u   ; 25 uA
XMPB pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMPN nbias pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; 50 uA
XMNB nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; unit diode

* TRIM DAC
XMFIX dfix ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u    ; fixed half
XMB0 d0 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 d1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMB2 d2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMB3 d3 ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* Switch widths follow the leg weights and the fixed leg has an always-on switch, so every leg drops the same Vds.
XMSF pdac vdd dfix vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0 pdac trim0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 pdac trim1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 pdac trim2 d2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 pdac trim3 d3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NVDTA
XMPD pdac pdac vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u     ; 25 to 72 uA
XMPV nvdta pdac vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMNV nvdta nvdta vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; unit diode, 24u x 1u, a low tail VDsat

* GATE BIAS REPLICA
* vgin sits one input-pair Vgs above a fixed 0.3 V, so the input tails keep their Vds over the corners.
XMPR vgin pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u    ; 50 uA
XMREP vgin vgin srep vss sg13_lv_nmos w=6.25u l=0.25u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u     ; 8 uA/um, near the input pair's 8.8
XRREP srep vss vss rppd w=1u l=23u       ; 6 kohm
XCGIN vgin vss cap_cmim w=30u l=30u

* COMMON-MODE REFERENCES
* The bars are bent by the PCell and carry its stripe length and bends, 49.6, 12 and 122.7 um in all.
XMDIV dtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; divider off in power-down
XRD1 dtop vrefz vss rhigh w=0.5u l=24.44u b=1    ; vrefz at 0.73 vdd, 0.22 um short for the switch
XRD2 vrefz vrefo vss rhigh w=0.5u l=5.66u b=1
XRD3 vrefo vss vss rhigh w=0.5u l=30.165u b=3  ; vrefo at 2/3 vdd
XCRO vrefo vss cap_cmim w=20u l=20u
XCRZ vrefz vss cap_cmim w=20u l=20u

* POWER-DOWN
* Every diode and mirror gate goes to its off rail, and vgin to vss, so the input pair and the
* followers carry no current.
XIPN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIB ibias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPNB nbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPNV nvdta pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPGI vgin pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPB pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPD pdac pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vs_bias
