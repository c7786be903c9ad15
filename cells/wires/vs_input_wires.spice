.subckt vs_input_wires inp inn gp gn sp sn outp outn vss
C1 inp vss 150f      ; pad route and bottom plate
C2 inn vss 150f
C3 gp vss 30f
C4 gn vss 30f
C5 sp vss 20f
C6 sn vss 20f
C7 outp vss 40f      ; route to the core
C8 outn vss 40f
.ends vs_input_wires
