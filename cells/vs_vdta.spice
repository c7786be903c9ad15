.subckt vs_vdta outp outn zp zn zgp zgn cmz cmo nvdta nbias vdd vss
.include wires/vs_vdta_wires.spice

* GMF PAIR
* The gate on outp drives zp.
XMF1 zp outp sfp vss sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMF2 zn outn sfn vss sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XRF sfp sfn vss rppd w=2u l=7.1u
XMFTP sfp nvdta vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u  ; 7 units
XMFTN sfn nvdta vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u

* GMS PAIR
* The gate on zp drives outn, so the gyrator loop has one crossing.
XMS1 outn zgp ssp vss sg13_lv_nmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMS2 outp zgn ssn vss sg13_lv_nmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XRS ssp ssn vss rppd w=4u l=5.7u
XMSTP ssp nvdta vss vss sg13_lv_nmos w=44u l=0.5u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u  ; 11 units
XMSTN ssn nvdta vss vss sg13_lv_nmos w=44u l=0.5u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u

* OUTPUT LOAD REPLICA
* The output node sinks 22 nbias units of the input pair and 11 nvdta units of gmS, so the
* replica diode carries both in the same 2:1 ratio and the fixed load follows the trim code.
XMRON ploadout nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMROV ploadout nvdta vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMROD ploadout ploadout vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* OUTPUT LOADS
XMLOP outp ploadout vdd vdd sg13_lv_pmos w=198u l=0.5u ng=33 as=38.52p ad=38.52p ps=216.8u pd=216.8u
XMLON outn ploadout vdd vdd sg13_lv_pmos w=198u l=0.5u ng=33 as=38.52p ad=38.52p ps=216.8u pd=216.8u
XMCOP outp cmo vdd vdd sg13_lv_pmos w=168u l=0.5u ng=28 as=33.72p ad=31.92p ps=191.2u pd=178.6u
XMCON outn cmo vdd vdd sg13_lv_pmos w=168u l=0.5u ng=28 as=33.72p ad=31.92p ps=191.2u pd=178.6u

* Z LOAD REPLICA
* The fixed Z load is 5.25 times this diode, about 78% of the seven gmF tail units.
XMRZV ploadz nvdta vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRZD ploadz ploadz vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Z LOADS
XMLZP zp ploadz vdd vdd sg13_lv_pmos w=84u l=2u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u
XMLZN zn ploadz vdd vdd sg13_lv_pmos w=84u l=2u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u
XMCZP zp cmz vdd vdd sg13_lv_pmos w=34.8u l=0.5u ng=6 as=8.352p ad=6.612p ps=49.28u pd=37.08u
XMCZN zn cmz vdd vdd sg13_lv_pmos w=34.8u l=0.5u ng=6 as=8.352p ad=6.612p ps=49.28u pd=37.08u

* CMO COMPENSATION
* cmo is the dominant pole of the output common-mode loop. The series resistor puts a zero
* near the output node's own common-mode pole.
XMCCO vdd ccomp vdd vdd sg13_lv_pmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; 17 pF
XRCO cmo ccomp vss rppd w=2u l=2.8u     ; 400 ohm

* CMZ TERMINATION
* A diode with an nvdta sink holds cmz at low impedance, so the Z common-mode node, with the
* ladder's bottom plates, stays the dominant pole of its loop. The sink follows the trim code
* like the current it trims.
XMCZD cmz cmz vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMCZT cmz nvdta vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XWIRES outp outn zp zn zgp zgn cmz cmo ccomp sfp sfn ssp ssn ploadout ploadz vss vs_vdta_wires
.ends vs_vdta
