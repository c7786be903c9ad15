vari-slope threshold DAC transfer at every code, both ranges and both signs
VDD vdd 0 {vdd}

* NBIAS
* As vs_bias makes it: a 4u x 0.5u diode carrying 50 uA.
IBIAS 0 nbias 50u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CODE
* The bits follow the swept code; 0.5 is added so that a swept value a hair under an integer
* still gives the integer's bits.
VCODE code 0 0
VRSEL rsel 0 0
VSSEL ssel 0 0
B0 th0 0 V = {vdd}*(floor((V(code)+0.5)/1)-2*floor((V(code)+0.5)/2))
B1 th1 0 V = {vdd}*(floor((V(code)+0.5)/2)-2*floor((V(code)+0.5)/4))
B2 th2 0 V = {vdd}*(floor((V(code)+0.5)/4)-2*floor((V(code)+0.5)/8))
B3 th3 0 V = {vdd}*(floor((V(code)+0.5)/8)-2*floor((V(code)+0.5)/16))
B4 th4 0 V = {vdd}*(floor((V(code)+0.5)/16)-2*floor((V(code)+0.5)/32))
B5 th5 0 V = {vdd}*(floor((V(code)+0.5)/32)-2*floor((V(code)+0.5)/64))
B6 th6 0 V = {vdd}*(floor((V(code)+0.5)/64)-2*floor((V(code)+0.5)/128))
B7 th7 0 V = {vdd}*(floor((V(code)+0.5)/128)-2*floor((V(code)+0.5)/256))
BR range 0 V = {vdd}*V(rsel)
BS sign 0 V = {vdd}*V(ssel)
VEN en 0 {vdd}

XDUT th0 th1 th2 th3 th4 th5 th6 th7 range sign en refp refn nbias vdd 0 vs_thdac

.control
dc vcode 0 255 1
wrdata low.txt v(refp,refn) (v(refp)+v(refn))/2
alter vrsel dc = 1
dc vcode 0 255 1
wrdata high.txt v(refp,refn) (v(refp)+v(refn))/2
alter vssel dc = 1
dc vcode 0 255 1
wrdata high_swapped.txt v(refp,refn) (v(refp)+v(refn))/2
alter vrsel dc = 0
dc vcode 0 255 1
wrdata low_swapped.txt v(refp,refn) (v(refp)+v(refn))/2
.endc
.end
