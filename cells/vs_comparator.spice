.subckt vs_comparator inp inn refp refn clk en hit vdd vss

* CLOCK GATE
* One NAND drives the tail and the resets, to keep the clock-to-tail delay short.
XGP1 clkn clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XGP2 clkn en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XGN1 clkn clk gmid vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGN2 gmid en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* TAIL
* A narrow tail opens first and the wide one two gates later, so ts rises gently.
XMT1 ts clkn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMT2 ts clkl vdd vdd sg13_lv_pmos w=26u l=0.13u ng=8 as=5.915p ad=4.94p ps=36.14u pd=29.04u
XHP1 clkh clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHN1 clkh clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHP2 clkl clkh vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHN2 clkl clkh vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIRS
* The signal pair and the threshold pair are equal, so a threshold at the signal's common mode
* trips exactly at V(inp,inn) = V(refp,refn).
XM1 di1 inp ts vdd sg13_lv_pmos w=9u l=0.18u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
XM2 di2 inn ts vdd sg13_lv_pmos w=9u l=0.18u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
XM3 di1 refn ts vdd sg13_lv_pmos w=9u l=0.18u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
XM4 di2 refp ts vdd sg13_lv_pmos w=9u l=0.18u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u

* KICKBACK NEUTRALIZATION
* When the tail opens, ts rises and kicks the gates of the signal pair, the lower one more, since it
* is inverted first. These gates on a delayed copy of the falling clkn take back a charge that grows
* in the same way with a lower gate. The rppd sets the delay, which cancels best over the corners at
* about 6 um, leaving about 3 mV of kick with 220 mV across the buffer outputs.
XRK clkn clkr vss rppd w=0.5u l=6u
XK1 clkr inp clkr vdd sg13_lv_pmos w=3.6u l=0.18u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XK2 clkr inn clkr vdd sg13_lv_pmos w=3.6u l=0.18u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u

* INTEGRATING CAPACITORS
* PMOS gates to vdd, fully inverted while the drains integrate up from vss. They set the noise.
XC1 vdd di1 vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XC2 vdd di2 vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* LATCH
XM5 o1 o2 di1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6 o2 o1 di2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM7 o1 o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
XR1 di1 clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XR2 di2 clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XR3 o1 clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR4 o2 clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
* An inverter on each latch output keeps the held state off o1 and o2, whose load would otherwise
* depend on the last decision and favour the opposite one by about 1 mV. The inverted outputs set
* and reset through PMOS, and en low holds q low.
XAP1 x1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN1 x1 o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAP2 x2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2 x2 o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSS q x2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSR qn x1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSE q enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSD qn vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP1 q qn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1 q qn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP2 qn q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 qn q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT
XOP hit qn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XON hit qn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDP qd q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDN qd q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends vs_comparator
