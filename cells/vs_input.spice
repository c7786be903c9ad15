.subckt vs_input inp inn outp outn vgin nbias vss
.include wires/vs_input_wires.spice

* TERMINATION
XRTP inp tap vss rppd w=12u l=2.05u      ; 50 ohm, wide so the contact share stays small
XRTN inn tap vss rppd w=12u l=2.05u
XCTAP tap vss cap_cmim w=30u l=30u       ; 1.35 pF holds the centre tap at high frequency

* COUPLING AND GATE BIAS
XCCP gp inp cap_cmim w=58u l=58u         ; 5 pF, bottom plate on the driven pin side
XCCN gn inn cap_cmim w=58u l=58u
XRGP vgin gp vss rhigh w=0.5u l=154u     ; about 500 kohm, 64 kHz high-pass with the coupling cap
XRGN vgin gn vss rhigh w=0.5u l=154u

* INPUT PAIR
* The gate on inp drives outn so that the stage gain is positive.
XM1 outn gp sp vss sg13_lv_nmos w=110u l=0.2u ng=11 as=31.4p ad=27.5p ps=42.4u pd=5u  ; gm/Id 12 at 1.1 mA, 22 um2 for matching, 10u fingers
XM2 outp gn sn vss sg13_lv_nmos w=110u l=0.2u ng=11 as=31.4p ad=27.5p ps=42.4u pd=5u
XRDEG sp sn vss rppd w=10u l=2.6u        ; 75 ohm, gm*R = 0.5 per side with no DC drop

* SPLIT TAILS
XMTP sp nbias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 as=22.7p ad=22p ps=19.4u pd=11u  ; 22 units, 1.1 mA
XMTN sn nbias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 as=22.7p ad=22p ps=19.4u pd=11u

XWIRES inp inn gp gn sp sn outp outn vss vs_input_wires
.ends vs_input
