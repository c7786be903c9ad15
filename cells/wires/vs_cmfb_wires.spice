.subckt vs_cmfb_wires senp senn vref ctl s1 s2 dsen vss
C1 senp vss 5f
C2 senn vss 5f
C3 vref vss 5f
C4 ctl vss 20f
C5 s1 vss 5f
C6 s2 vss 5f
C7 dsen vss 5f
.ends vs_cmfb_wires
