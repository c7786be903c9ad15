.subckt vs_buffer_wires inp inn outp outn vss
C1 inp vss 15f      ; route from the core
C2 inn vss 15f
C3 outp vss 25f     ; route to the slicer
C4 outn vss 25f
.ends vs_buffer_wires
