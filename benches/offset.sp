vari-slope offset referred to the input pair's gates
.param code=8
.param reach=0
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0 ac 0.5
VSN cm sn dc 0 ac 0.5

.control
op
let dcout = v(outp)-v(outn)
ac lin 1 1k 1k
let dcline = real(v(outp,outn))*0 + op1.dcout
wrdata gates.txt v(outp,outn) v(xdut.xin.gp,xdut.xin.gn)
wrdata dc.txt dcline
.endc
.end
