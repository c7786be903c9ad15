.subckt vs_ring en dither0 dither1 clk nbias vdd vss

* STARVING BIAS
* Only XMR sees nbias, and its drain is a quiet node, so the ring's edges never couple into
* the equalizer's bias through the gate capacitance of the starving devices.
XMR rs nbias vss vss sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; 15 uA from the 4u x 0.5u diode's 50 uA
XSR pg on rs vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP pg pg vdd vdd sg13_lv_pmos w=4.05u l=0.5u ng=27 as=0.792p ad=0.792p ps=14.76u pd=14.76u  ; 27 units of 0.15u x 0.5u, the unit of every starving device
XMPN ng pg vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u  ; half of pg's units, 7.8 uA
XMN ng ng vss vss sg13_lv_nmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u

* DITHER
* Each dither bit adds diode units at pg, which lowers every starving current at once. The
* switches sit on the drain side, where their drop does not degenerate the added units.
XMPA pa pg vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u  ; 2 units, 7% on the period
XSPA pg d0b pa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB pb pg vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u  ; 3 units, 11% on the period
XSPB pg d1b pb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD0N d0b dither0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD0P d0b dither0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD1N d1b dither1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD1P d1b dither1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* RING
* Stage 0 is the NAND that stops the ring, and stages 1 to 4 are inverters. Each is starved on
* both sides by 14 units, as many as XMPN mirrors into the NMOS diode.
XPI0 n0 n4 ps0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPQ0 n0 q ps0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI0 n0 n4 nq0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNQ0 nq0 q ns0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS0 ps0 pg vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XNS0 ns0 ng vss vss sg13_lv_nmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XPI1 n1 n0 ps1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI1 n1 n0 ns1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS1 ps1 pg vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XNS1 ns1 ng vss vss sg13_lv_nmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XPI2 n2 n1 ps2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI2 n2 n1 ns2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS2 ps2 pg vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XNS2 ns2 ng vss vss sg13_lv_nmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XPI3 n3 n2 ps3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI3 n3 n2 ns3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS3 ps3 pg vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XNS3 ns3 ng vss vss sg13_lv_nmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XPI4 n4 n3 ps4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI4 n4 n3 ns4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS4 ps4 pg vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
XNS4 ns4 ng vss vss sg13_lv_nmos w=2.1u l=0.5u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u
* dummy gates, so that every node carries the load of n2 and n4
XLN0 vss n0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP0 vdd n0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN1 vss n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP1 vdd n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN3 vss n3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP3 vdd n3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* STOP
* en is asynchronous, so its fall is taken on the falling edge of n4 and reaches the NAND only
* while n4 is low, when the NAND output is high already. The remaining edges run their full
* course. en high sets q at once, because a stopped ring gives no edge.
XXBN xb n4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XXBP xb n4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XXDN xd xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XXDP xd xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XENN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XENP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* master, open while n4 is high
XTMN ma xd enb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTMP ma xb enb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN mb ma vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP mb ma vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN ma mb mkn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKC mkn xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKP ma mb mkp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKD mkp xd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* slave, open while n4 is low, q = NAND(sb, enb)
XTSN sb xb ma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTSP sb xd ma vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQNA q sb qn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQNB qn enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQPA q sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQPB q enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSKN sb q skn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSKC skn xd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSKP sb q skp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSKD skp xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PARK
* off rises once q is low and n4 has risen, which is after the ring's last edge. It turns the
* bias off and holds every ring node at the level that it has reached, so nothing floats and
* the stopped ring draws no current.
XOFA off q ofm vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOFB ofm xb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOFN off q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOFC off xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XONN on off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XONP on off vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPPG pg on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPNG ng off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK0 n0 on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XK1 n1 off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK2 n2 on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XK3 n3 off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK4 n4 on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CLOCK BUFFER
* n2 parks high, so clk parks low.
XC1N c1 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1P c1 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC2N c2 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC2P c2 c1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XC3N clk c2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 50 fF of clock load
XC3P clk c2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends vs_ring
