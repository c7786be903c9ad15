.subckt vs_bias_wires ibias nbias nvdta vgin vrefo vrefz pbias pdac vss
C1 ibias vss 20f
C2 nbias vss 100f     ; routes to the tails
C3 nvdta vss 100f
C4 vgin vss 60f
C5 vrefo vss 40f
C6 vrefz vss 40f
C7 pbias vss 10f
C8 pdac vss 10f
.ends vs_bias_wires
