.subckt vs_vdta_wires outp outn zp zn zgp zgn cmz cmo ccomp sfp sfn ssp ssn ploadout ploadz srz scz dz vss
C1 outp vss 30f
C2 outn vss 30f
C3 zp vss 30f
C4 zn vss 30f
C5 zgp vss 10f
C6 zgn vss 10f
C7 cmz vss 20f
C8 cmo vss 20f
C9 sfp vss 10f
C10 sfn vss 10f
C11 ssp vss 10f
C12 ssn vss 10f
C13 ploadout vss 20f
C14 ploadz vss 20f
C15 ccomp vss 10f
C16 srz vss 10f
C17 scz vss 5f
C18 outp outn 5f     ; parallel runs to the sense resistors
C19 dz vss 5f
.ends vs_vdta_wires
