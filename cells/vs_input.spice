.subckt vs_input inp inn outp outn vgin nbias vss

* TERMINATION
XRTP inp tap vss rppd w=12u l=2.05u      ; 50 ohm
XRTN inn tap vss rppd w=12u l=2.05u
XCTAP tap vss cap_cmim w=30u l=30u       ; centre tap

* COUPLING AND GATE BIAS
* Bottom plates face the pins, so their parasitic loads the driven side.
XCCP gp inp cap_cmim w=58u l=58u         ; 5 pF
XCCN gn inn cap_cmim w=58u l=58u
XRGP vgin gp vss rhigh w=0.5u l=37.99u b=3   ; 455 kohm in four stripes
XRGN vgin gn vss rhigh w=0.5u l=37.99u b=3

* INPUT PAIR
* The gate on inp drives outn, so the gain is positive.
XM1 outn gp sp vss sg13_lv_nmos w=125u l=0.25u ng=8 as=28.44p ad=23.75p ps=159.9u pd=128u
XM2 outp gn sn vss sg13_lv_nmos w=125u l=0.25u ng=8 as=28.44p ad=23.75p ps=159.9u pd=128u
XRDEG sp sn vss rppd w=10u l=5.2u        ; 150 ohm, room for the zero below

* PEAKING
* The zero of XCDEG with XRDEG cancels the output pole, and the pole it brings sits twice as high.
XCDEG sp sn cap_cmim w=65u l=65u         ; 6.3 pF

* SPLIT TAILS
XMTP sp nbias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u  ; 22 units
XMTN sn nbias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u

.ends vs_input
