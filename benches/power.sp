vari-slope idle power
.param code=15
.param reach=0
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0
VSN cm sn dc 0

.control
tran 10n 10u
let supply = -v(vdd)*i(vdd)
linearize
wrdata supply.txt supply
.endc
.end
