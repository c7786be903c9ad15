.subckt vs_vdta outp outn outcm zp zn zgp zgn cmz cmo nvdta nbias pdb vdd vss

* GMF PAIR
* The gate on outp drives zp.
XMF1 zp outp sfp vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; short, a small gate load on the output
XMF2 zn outn sfn vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRF sfp sfn vss rppd w=2u l=6.5u              ; 880 ohm, takes back the T0 that the lighter XRS adds
XMFTP sfp nvdta vss vss sg13_lv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u  ; 3 units, a low gmF VGS for the tails and light Z loads
XMFTN sfn nvdta vss vss sg13_lv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u

* GMS PAIR
* The gate on zp drives outn, so the gyrator loop has one crossing.
XMS1 outn zgp ssp vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; 5.7 mS at 11 units, narrow enough for a small drain
XMS2 outp zgn ssn vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XRS ssp ssn vss rppd w=4u l=7u                ; about 490 ohm, a stronger gmS swings Z less at low frequency
XMSTP ssp nvdta vss vss sg13_lv_nmos w=264u l=1u ng=66 as=51.36p ad=50.16p ps=297.68u pd=289.08u  ; 11 units
XMSTN ssn nvdta vss vss sg13_lv_nmos w=264u l=1u ng=66 as=51.36p ad=50.16p ps=297.68u pd=289.08u

* OUTPUT LOAD REPLICA
* The output node sinks 22 nbias units of the input pair and 11 nvdta units of gmS. The replica
* leans 7% towards the nvdta side, because the loads lose current to their low VSD as the
* trim code raises VSG, so the CMFB share stays near the same fraction at every code.
XMRON ploadout nbias vss vss sg13_lv_nmos w=7.8u l=0.5u ng=2 as=2.652p ad=1.482p ps=16.96u pd=8.56u  ; 1.95 input-pair units
XMROV ploadout nvdta vss vss sg13_lv_nmos w=25.8u l=1u ng=6 as=6.192p ad=4.902p ps=37.28u pd=28.08u  ; 1.075 gmS units
XMROD ploadout ploadout vdd vdd sg13_lv_pmos w=10.5u l=0.35u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u  ; loads are 10.7 times this

* OUTPUT LOADS
XMLOP outp ploadout vdd vdd sg13_lv_pmos w=112.2u l=0.35u ng=17 as=22.31p ad=22.31p ps=125.56u pd=125.56u  ; short, to keep the output pole high
XMLON outn ploadout vdd vdd sg13_lv_pmos w=112.2u l=0.35u ng=17 as=22.31p ad=22.31p ps=125.56u pd=125.56u
XMCOP outp cmo vdd vdd sg13_lv_pmos w=58.8u l=0.35u ng=14 as=12.43p ad=11.17p ps=73.12u pd=64.12u  ; 2 to 10% of the current at a low VSG, so cmo sits high
XMCON outn cmo vdd vdd sg13_lv_pmos w=58.8u l=0.35u ng=14 as=12.43p ad=11.17p ps=73.12u pd=64.12u

* Z LOAD REPLICA
* One tail unit runs through a cascode on the output common mode, so the replica tail sits
* near the gmF tails' drain voltage at every code.
XMRZC ploadz outcm srz vss sg13_lv_nmos w=10.6u l=0.5u ng=2 as=3.604p ad=2.014p ps=22.56u pd=11.36u  ; gmF current density, so srz follows sfp
XMRZV srz nvdta vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; 1 tail unit
XMRZD ploadz ploadz vdd vdd sg13_lv_pmos w=161.95u l=1u ng=41 as=31.36p ad=31.36p ps=181.78u pd=181.78u  ; loads carry 2.22 of the 3 units, centring the Z amplifier

* Z LOADS
XMLZP zp ploadz vdd vdd sg13_lv_pmos w=360u l=1u ng=90 as=69.6p ad=68.4p ps=402.8u pd=394.2u  ; wide and 1 um, VDsat 0.16 V at ss, 85 C
XMLZN zn ploadz vdd vdd sg13_lv_pmos w=360u l=1u ng=90 as=69.6p ad=68.4p ps=402.8u pd=394.2u
XMCZP zp cmz vdd vdd sg13_lv_pmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.92u pd=89.32u  ; CMFB share about 27%, wide for its VDsat
XMCZN zn cmz vdd vdd sg13_lv_pmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.92u pd=89.32u

* CMO COMPENSATION
* cmo is the dominant pole of the output common-mode loop. The series resistor puts a zero
* near the output node's own common-mode pole.
XMCCO vdd ccomp vdd vdd sg13_lv_pmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; 17 pF
XRCO cmo ccomp vss rppd w=2u l=2.8u     ; 400 ohm

* CMZ TERMINATION
* A diode on an nvdta sink holds cmz at low impedance, so the Z common-mode node stays the
* dominant pole of its loop. The sink follows the trim code like the current it trims.
* XRCZ drops the diode's drain as its current grows, so its VSD stays near that of XMCZP
* on Z and the mirror ratio holds from code 0 to 15.
XMCZD dz cmz vdd vdd sg13_lv_pmos w=102u l=0.5u ng=17 as=20.28p ad=20.28p ps=114.76u pd=114.76u  ; XMCZP is 0.82 times this
XRCZ dz cmz vss rppd w=1u l=6u          ; 1.6 kohm, the slope of the diode VSG with current
XMCZC cmz outcm scz vss sg13_lv_nmos w=10.6u l=0.5u ng=2 as=3.604p ad=2.014p ps=22.56u pd=11.36u  ; gmF current density, so scz follows sfp
XMCZT scz nvdta vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; 1 tail unit

* POWER-DOWN
* The load and CMFB gates go to vdd, so the loads carry no current while the core is off.
XPLO ploadout pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLZ ploadz pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCO cmo pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCZ cmz pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vs_vdta
