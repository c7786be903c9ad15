vari-slope bias block power
.param code=15
.include ../cells/vs_bias.spice
VDD vdd 0 {vdd}
IBIAS vdd ibias 50u

* TRIM PINS
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}

XDUT ibias trim0 trim1 trim2 trim3 0 nbias nvdta vgin vrefo vrefz vdd 0 vs_bias

* LOADS
* Each output drives the gates that it drives in the equalizer, at the same sizes: nbias the
* input tails, the output replica sink and the output CMFB tails; nvdta the gmF and gmS tails,
* the replicas, the cmz sink and the Z CMFB tails; vgin the input pair through its rhigh gate
* bias; vrefo and vrefz the reference gates of the two CMFB quads. Gates draw no DC current, so
* the bias sees the load of the equalizer. The drains sit on VLOAD and the sources of the
* stacked devices on VTAIL, which keeps their current out of the measured supply.
VLOAD load 0 0.6
VTAIL tail 0 0.3
XMTP load nbias 0 0 sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
XMTN load nbias 0 0 sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
XMRON load nbias 0 0 sg13_lv_nmos w=7.8u l=0.5u ng=2 as=2.652p ad=1.482p ps=16.96u pd=8.56u
XMOT1 load nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOT2 load nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFTP load nvdta 0 0 sg13_lv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
XMFTN load nvdta 0 0 sg13_lv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
XMSTP load nvdta 0 0 sg13_lv_nmos w=264u l=1u ng=66 as=51.36p ad=50.16p ps=297.68u pd=289.08u
XMSTN load nvdta 0 0 sg13_lv_nmos w=264u l=1u ng=66 as=51.36p ad=50.16p ps=297.68u pd=289.08u
XMROV load nvdta 0 0 sg13_lv_nmos w=25.8u l=1u ng=6 as=6.192p ad=4.902p ps=37.28u pd=28.08u
XMRZV load nvdta 0 0 sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMCZT load nvdta 0 0 sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMZT1 load nvdta 0 0 sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMZT2 load nvdta 0 0 sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XRGP vgin gp 0 rhigh w=0.5u l=154u
XRGN vgin gn 0 rhigh w=0.5u l=154u
XM1 load gp tail 0 sg13_lv_nmos w=125u l=0.25u ng=10 as=27.5p ad=23.75p ps=154.4u pd=128.8u
XM2 load gn tail 0 sg13_lv_nmos w=125u l=0.25u ng=10 as=27.5p ad=23.75p ps=154.4u pd=128.8u
XMO3 load vrefo tail 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO4 load vrefo tail 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZ3 load vrefz tail 0 sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMZ4 load vrefz tail 0 sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.control
tran 10n 10u
let supply = -v(vdd)*i(vdd)
linearize
wrdata supply.txt supply
.endc
.end
