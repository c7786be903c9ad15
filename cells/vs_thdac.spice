.subckt vs_thdac th0 th1 th2 th3 th4 th5 th6 th7 range sign en refp refn nbias vdd vss

* REFERENCE CURRENT
XMR nr nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       ; two nbias fingers
XME pb en nr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD pb pb vdd vdd sg13_lv_pmos w=69u l=6.2u ng=69 as=13.26p ad=13.26p ps=96.52u pd=96.52u          ; 69 units, full scale nominal at tt
XMU pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BINARY ARRAY
* Every unit always conducts and is steered to the A or the B resistor, so the sum through the
* pair, and with it the reference common mode, does not move with the code. A unit is one 1u x 6.2u
* finger at gm/Id near 9: its area holds the carry into bit 7 to about 0.2 LSB over the mismatch
* samples, and it stays saturated with the 0.23 V that the cascodes leave.
XU0 u0 pb vdd vdd sg13_lv_pmos w=1u l=6.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA0 ap thb0 u0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB0 bp th0 u0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU1 u1 pb vdd vdd sg13_lv_pmos w=2u l=6.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XSA1 ap thb1 u1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB1 bp th1 u1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU2 u2 pb vdd vdd sg13_lv_pmos w=4u l=6.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XSA2 ap thb2 u2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2 bp th2 u2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3 u3 pb vdd vdd sg13_lv_pmos w=8u l=6.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XSA3 ap thb3 u3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB3 bp th3 u3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4 u4 pb vdd vdd sg13_lv_pmos w=16u l=6.2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XSA4 ap thb4 u4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB4 bp th4 u4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU5 u5 pb vdd vdd sg13_lv_pmos w=32u l=6.2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
XSA5 ap thb5 u5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB5 bp th5 u5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XU6 u6 pb vdd vdd sg13_lv_pmos w=64u l=6.2u ng=64 as=12.46p ad=12.16p ps=90.92u pd=88.32u
XSA6 ap thb6 u6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB6 bp th6 u6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU7 u7 pb vdd vdd sg13_lv_pmos w=128u l=6.2u ng=128 as=24.62p ad=24.32p ps=179.24u pd=176.64u
XSA7 ap thb7 u7 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB7 bp th7 u7 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FIXED FULL SCALE
* As many units as the array, always on the A side, so code 0 gives V(A,B) = 0.
XUF uf pb vdd vdd sg13_lv_pmos w=255u l=6.2u ng=255 as=48.6p ad=48.6p ps=353.2u pd=353.2u
XSF ap vss uf vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* CASCODES
* The cascodes keep the array's drain capacitance off the resistors, so a swap only recharges the
* comparator's gates and the multiplexer. Their gate sits a replica Vsg and one resistor drop below
* vdd, so the array keeps 0.23 to 0.29 V at every corner and the cascodes keep the rest above the
* resistors, which reach 0.65 V at code 255 on the 160 mV range.
XMG cd nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; one nbias finger
XMF cg en cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP cg cg cx vdd sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRX vdd cx vss rppd w=0.5u l=60u
XCA na cg ap vdd sg13_lv_pmos w=64u l=0.4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XCB nb cg bp vdd sg13_lv_pmos w=64u l=0.4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XCM vdd cg vdd vdd sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; holds the cascode gates through a swap

* LOADS
XRA1 na ta vss rppd w=4u l=15u
XRA2 ta bot vss rppd w=4u l=15u
XRB1 nb tb vss rppd w=4u l=15u
XRB2 tb bot vss rppd w=4u l=15u
XCBT vdd bot vdd vdd sg13_lv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; holds the common mode through a swap

* COMMON MODE
* The 160 mV range reads the taps, whose common mode lies 80 mV lower, so the range bit shorts XRC
* only on the 320 mV range and both ranges share one common mode.
XRC bot mid vss rppd w=4u l=8.5u
XRD mid vss vss rppd w=4u l=21.2u
XMC bot range mid vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* MULTIPLEXER
* One gate a path: the 320 mV range takes the whole resistors, the 160 mV range their taps,
* and sign exchanges the two sides.
XTHPPN refp hp na vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTHPPP refp hpb na vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTHPNN refn hp nb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTHPNP refn hpb nb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTHNPN refp hn nb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTHNPP refp hnb nb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTHNNN refn hn na vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTHNNP refn hnb na vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTLPPN refp lp ta vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTLPPP refp lpb ta vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTLPNN refn lp tb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTLPNP refn lpb tb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTLNPN refp ln tb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTLNPP refp lnb tb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTLNNN refn ln ta vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTLNNP refn lnb ta vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DECODER
XIRP rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIRN rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XISP signb sign vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XISN signb sign vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDHPP1 hpx rangeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDHPP2 hp sign hpx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDHPN1 hp rangeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDHPN2 hp sign vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDHNP1 hnx rangeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDHNP2 hn signb hnx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDHNN1 hn rangeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDHNN2 hn signb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDLPP1 lpx range vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDLPP2 lp sign lpx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDLPN1 lp range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDLPN2 lp sign vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDLNP1 lnx range vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDLNP2 ln signb lnx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDLNN1 ln range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDLNN2 ln signb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIHPP hpb hp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIHPN hpb hp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIHNP hnb hn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIHNN hnb hn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XILPP lpb lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XILPN lpb lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XILNP lnb ln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XILNN lnb ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STEERING
XI0P thb0 th0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0N thb0 th0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P thb1 th1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N thb1 th1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P thb2 th2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N thb2 th2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P thb3 th3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N thb3 th3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4P thb4 th4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N thb4 th4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5P thb5 th5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI5N thb5 th5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI6P thb6 th6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI6N thb6 th6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI7P thb7 th7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI7N thb7 th7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vs_thdac
