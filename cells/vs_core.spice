.include vs_vdta.spice
.include vs_cmfb.spice
.include vs_cmfbz.spice
.include vs_ladder.spice

.subckt vs_core outp outn zp zn zgp zgn cmo cmoa cmz cmza nvdta nbias vrefo vrefz reach0 reach1 pd vdd vss
XVDTA outp outn outmid zp zn zgp zgn cmz cmo nvdta nbias pdb vdd vss vs_vdta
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

* REACH SEGMENTS
* Each segment lies beside R_z and counts its switch's on-resistance at tt. The switch sits at
* the zmid end, where the swing is smallest, and is driven through an inverter, so a pin at vss
* leaves it off.
XRAP zp rap vss rppd w=1u l=24.18u    ; 6.28 kohm and 0.74 kohm of switch, 0.48 G_z at code 8
XRAN zn ran vss rppd w=1u l=24.18u
XSAP rap swa zmid vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 1.5 times its tt resistance at ss_cold
XSAN ran swa zmid vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRBP zp rbp vss rppd w=1u l=9.02u     ; 2.39 kohm and 0.31 kohm of switch, 1.25 G_z at code 8
XRBN zn rbn vss rppd w=1u l=9.02u
XSBP rbp swb zmid vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XSBN rbn swb zmid vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XIAN swa reach0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIAP swa reach0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBN swb reach1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBP swb reach1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
XIPN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOP outp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPON outn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZP zp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZN zn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vs_core
