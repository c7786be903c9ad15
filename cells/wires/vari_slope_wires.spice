* Routes between the blocks of vari_slope: what the macro's extraction adds to the
* extraction of each block on its own, a coupling to a net outside this list taken to vss.
* Written by python3 -m varislope.wires from signoff extract of the four blocks and of the macro, layout of commit 671a69b.
.subckt vari_slope_routes op on outp outn zp zn cmo cmz nbias nvdta vgin vrefo vrefz vss
C1 cmo vss 3.42f
C2 cmz vss 3.33f
C3 nbias vss 20.50f
C4 nvdta vss 1.88f
C5 on vss 12.09f
C6 op vss 13.02f
C7 outn vss 23.15f
C8 outp vss 21.71f
C9 vgin vss 10.20f
C10 vrefo vss 10.41f
C11 vrefz vss 5.25f
C12 zn vss 4.74f
C13 zp vss 3.43f
C14 nbias nvdta 3.41f
C15 nbias on 0.43f
C16 nbias op 0.10f
C17 nbias outn 0.10f
C18 nbias vgin 2.95f
C19 nbias vrefo 0.17f
C20 nvdta on 0.43f
C21 nvdta op 0.27f
C22 nvdta vgin 3.33f
C23 nvdta vrefo 0.07f
C24 nvdta vrefz 0.09f
C25 on outn 0.27f
C26 on vgin 0.10f
C27 on vrefo 0.16f
C28 op outp 0.24f
C29 op vgin 0.10f
C30 op vrefo 0.17f
C31 op zp 0.07f
C32 outp vgin 0.11f
C33 vgin vrefo 15.72f
C34 vrefo vrefz 0.06f
C35 zn zp 0.09f
.ends vari_slope_routes
