vari-slope monitor comparator noise, an estimate from .noise of the input stage while it integrates
VDD vdd 0 {vdd}

* NBIAS
* As vs_bias makes it: a 4u x 0.5u diode carrying 50 uA.
IBIAS 0 nbias 50u
XMB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SIGNAL COMMON MODE
VCORE core 0 {2*vdd/3}
XREP core core repp repn vdd 0 vs_buffer
BCM cm 0 V = (V(repp)+V(repn))/2
VHI hi 0 {vdd}
VLO lo 0 0

* INPUT STAGE HELD AT THE SAMPLING POINT
* With clk high the tail conducts and the resets are off. Noiseless 100 ohm resistors hold both
* integrating nodes at 0.2 V, halfway to where the latch takes over, and the noise is read as the
* difference of the two currents. XTOT sees its thresholds through the DAC at code 0 on either
* range, XSTG from ideal sources.
VDI vdi 0 0.2
VSIGT inpt cm dc 0 ac 1
VRSEL rsel 0 0
BR range 0 V = {vdd}*V(rsel)
XDAC lo lo lo lo lo lo lo lo range lo hi refp refn nbias vdd 0 vs_thdac
XTOT inpt cm refp refn hi hi hitt vdd 0 vs_comparator
RT1 xtot.di1 vdi 100 noisy=0
RT2 xtot.di2 vdi 100 noisy=0
VSIGS inps cm dc 0 ac 1
XSTG inps cm cm cm hi hi hits vdd 0 vs_comparator
RS1 xstg.di1 vdi 100 noisy=0
RS2 xstg.di2 vdi 100 noisy=0

* INTEGRATION TIME
* A clocked copy: the window runs from the clock's midpoint to the first latch output at 10% of vdd.
VCLK clk 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
BINP inw 0 V = V(cm)+0.1m
XWIN inw cm cm cm clk hi hitw vdd 0 vs_comparator

.control
noise v(xtot.di2,xtot.di1) vsigt dec 20 1k 100g
setplot noise1
wrdata total.txt inoise_spectrum
alter vrsel dc = 1
noise v(xtot.di2,xtot.di1) vsigt dec 20 1k 100g
setplot noise3
wrdata total_high.txt inoise_spectrum
noise v(xstg.di2,xstg.di1) vsigs dec 20 1k 100g
setplot noise5
wrdata stage.txt inoise_spectrum
tran 1p 10n
linearize v(clk) v(xwin.o1) v(xwin.o2)
wrdata window.txt v(clk) v(xwin.o1) v(xwin.o2)
.endc
.end
