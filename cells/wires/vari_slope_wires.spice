* Routes between the blocks of vari_slope: what the macro's extraction adds to the
* extraction of each block on its own, a coupling to a net outside this list taken to vss.
* Written by python3 -m varislope.wires from signoff extract of the four blocks and of the macro, layout of commit cef2e77.
.subckt vari_slope_routes op on outp outn zp zn cmo cmz nbias nvdta vgin vrefo vrefz vss
C1 cmo vss 3.42f
C2 cmz vss 3.33f
C3 nbias vss 11.97f
C4 nvdta vss 1.26f
C5 on vss 11.63f
C6 op vss 12.48f
C7 outn vss 23.20f
C8 outp vss 21.64f
C9 vgin vss 10.21f
C10 vrefo vss 10.39f
C11 vrefz vss 5.11f
C12 zn vss 4.13f
C13 zp vss 2.64f
C14 nbias nvdta 3.54f
C15 nbias on 0.44f
C16 nbias op 0.10f
C17 nbias outn 0.10f
C18 nbias vgin 2.96f
C19 nbias vrefo 0.17f
C20 nvdta on 0.43f
C21 nvdta op 0.27f
C22 nvdta vgin 3.34f
C23 nvdta vrefo 0.08f
C24 nvdta vrefz 0.09f
C25 on outn 0.27f
C26 on vgin 0.10f
C27 on vrefo 0.16f
C28 op outp 0.24f
C29 op vgin 0.11f
C30 op vrefo 0.17f
C31 outp vgin 0.11f
C32 vgin vrefo 15.72f
C33 vrefo vrefz 0.06f
C34 zn zp 0.09f
.ends vari_slope_routes
