.include vs_vdta.spice
.include vs_cmfb.spice
.include vs_cmfbz.spice
.include vs_ladder.spice

.subckt vs_core outp outn zp zn zgp zgn cmo cmoa cmz cmza nvdta nbias vrefo vrefz vdd vss
XVDTA outp outn outmid zp zn zgp zgn cmz cmo nvdta nbias vdd vss vs_vdta
XLADDER zp zn vss vs_ladder

* OUTPUT SENSE AND CMFB
XRLP outp outmid vss rppd w=1u l=8.4u   ; 2.2 kohm a side, lowers R_L to lift the output pole
XRLN outn outmid vss rppd w=1u l=8.4u
XCMFBO outmid outmid vrefo cmoa nbias vdd vss vs_cmfb

* Z SENSE AND CMFB
XRZP zp zmid vss rppd w=1u l=17u   ; R_z, 4.4 kohm a side
XRZN zn zmid vss rppd w=1u l=17u
* The Z amplifier runs from nvdta, so its bandwidth follows the diode pole at cmz with the
* trim code and the Z-loop margin holds at both ends of the range.
XCMFBZ zmid zmid vrefz cmza nvdta vdd vss vs_cmfbz

.ends vs_core
