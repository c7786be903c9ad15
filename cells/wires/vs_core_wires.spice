.subckt vs_core_wires outmid zmid cmoa cmza vss
C1 outmid vss 10f
C2 zmid vss 10f
C3 cmoa vss 20f     ; route between the CMFB amplifier and the load gates
C4 cmza vss 20f
.ends vs_core_wires
