.subckt vs_vdta outp outn zp zn zgp zgn cmz cmo nvdta nbias vdd vss
.include wires/vs_vdta_wires.spice

* GMF PAIR
* The gate on outp drives zp.
XMF1 zp outp sfp vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMF2 zn outn sfn vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRF sfp sfn vss rppd w=2u l=5.7u
XMFTP sfp nvdta vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u  ; 7 units
XMFTN sfn nvdta vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u

* GMS PAIR
* The gate on zp drives outn, so the gyrator loop has one crossing.
XMS1 outn zgp ssp vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMS2 outp zgn ssn vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRS ssp ssn vss rppd w=4u l=2.65u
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
XMCOP outp cmo vdd vdd sg13_lv_pmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.9u pd=89.32u
XMCON outn cmo vdd vdd sg13_lv_pmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.9u pd=89.32u

* Z LOAD REPLICA
XMRZV ploadz nvdta vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRZD ploadz ploadz vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Z LOADS
XMLZP zp ploadz vdd vdd sg13_lv_pmos w=84u l=2u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u
XMLZN zn ploadz vdd vdd sg13_lv_pmos w=84u l=2u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u
XMCZP zp cmz vdd vdd sg13_lv_pmos w=17.4u l=0.5u ng=3 as=4.176p ad=4.176p ps=24.64u pd=24.64u
XMCZN zn cmz vdd vdd sg13_lv_pmos w=17.4u l=0.5u ng=3 as=4.176p ad=4.176p ps=24.64u pd=24.64u

* COMPENSATION
XMCCO vdd cmo vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMCZD cmz cmz vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMCZT cmz nvdta vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XWIRES outp outn zp zn zgp zgn cmz cmo sfp sfn ssp ssn ploadout ploadz vss vs_vdta_wires
.ends vs_vdta
