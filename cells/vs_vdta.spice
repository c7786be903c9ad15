.subckt vs_vdta outp outn outcm zp zn zgp zgn cmz cmo nvdta nbias vdd vss

* GMF PAIR
* The gate on outp drives zp.
XMF1 zp outp sfp vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; short, a small gate load on the output
XMF2 zn outn sfn vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRF sfp sfn vss rppd w=2u l=7.1u              ; 1 kohm, gm.R about 1
XMFTP sfp nvdta vss vss sg13_lv_nmos w=56u l=1u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u  ; 7 units
XMFTN sfn nvdta vss vss sg13_lv_nmos w=56u l=1u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u

* GMS PAIR
* The gate on zp drives outn, so the gyrator loop has one crossing.
XMS1 outn zgp ssp vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; 5.7 mS at 11 units, narrow enough for a small drain
XMS2 outp zgn ssn vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XRS ssp ssn vss rppd w=4u l=11u               ; about 750 ohm, puts the best code mid-range
XMSTP ssp nvdta vss vss sg13_lv_nmos w=88u l=1u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u  ; 11 units
XMSTN ssn nvdta vss vss sg13_lv_nmos w=88u l=1u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u

* OUTPUT LOAD REPLICA
* The output node sinks 22 nbias units of the input pair and 11 nvdta units of gmS, so the
* replica diode carries both in the same 2:1 ratio and the fixed load follows the trim code.
XMRON ploadout nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 2 input-pair units
XMROV ploadout nvdta vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 1 gmS unit
XMROD ploadout ploadout vdd vdd sg13_lv_pmos w=13.5u l=0.35u ng=3 as=3.24p ad=3.24p ps=19.44u pd=19.44u  ; loads are 10.3 times this, 93% of the output current

* OUTPUT LOADS
XMLOP outp ploadout vdd vdd sg13_lv_pmos w=138.6u l=0.35u ng=21 as=27.324p ad=27.324p ps=153.48u pd=153.48u  ; short, to keep the output pole high
XMLON outn ploadout vdd vdd sg13_lv_pmos w=138.6u l=0.35u ng=21 as=27.324p ad=27.324p ps=153.48u pd=153.48u
XMCOP outp cmo vdd vdd sg13_lv_pmos w=33.6u l=0.35u ng=8 as=7.644p ad=6.384p ps=45.64u pd=36.64u  ; CMFB share about 7%, small to keep the output node light
XMCON outn cmo vdd vdd sg13_lv_pmos w=33.6u l=0.35u ng=8 as=7.644p ad=6.384p ps=45.64u pd=36.64u

* Z LOAD REPLICA
* Four tail units run through a cascode on the output common mode, so the replica tail sits
* within 25 mV of the gmF tails' drain voltage at every code. Four units, not one, keep its
* mismatch small.
XMRZC ploadz outcm srz vss sg13_lv_nmos w=36.8u l=0.5u ng=8 as=8.372p ad=6.992p ps=49.64u pd=39.84u  ; half gmF's current density per unit
XMRZV srz nvdta vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 4 tail units
XMRZD ploadz ploadz vdd vdd sg13_lv_pmos w=130.5u l=4u ng=30 as=26.1p ad=24.795p ps=151.2u pd=141.9u  ; loads carry 5.7 of the 7 units

* Z LOADS
XMLZP zp ploadz vdd vdd sg13_lv_pmos w=184u l=4u ng=46 as=36.16p ad=34.96p ps=210.08u pd=201.48u  ; long, for a high Z common-mode resistance
XMLZN zn ploadz vdd vdd sg13_lv_pmos w=184u l=4u ng=46 as=36.16p ad=34.96p ps=210.08u pd=201.48u
XMCZP zp cmz vdd vdd sg13_lv_pmos w=31.2u l=0.5u ng=6 as=7.488p ad=5.928p ps=44.48u pd=33.48u  ; CMFB share about 19%, trimmed for Z-loop margin
XMCZN zn cmz vdd vdd sg13_lv_pmos w=31.2u l=0.5u ng=6 as=7.488p ad=5.928p ps=44.48u pd=33.48u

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
XMCZD dz cmz vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; XMCZP is 1.3 times this
XRCZ dz cmz vss rppd w=1u l=14u        ; 3.6 kohm, the slope of the diode VSG with current
XMCZC cmz outcm scz vss sg13_lv_nmos w=9.2u l=0.5u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u  ; holds the sink within 45 mV of the tails' drain voltage
XMCZT scz nvdta vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 1 tail unit

.ends vs_vdta
