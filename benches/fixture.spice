* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 50u

* TRIM PINS
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}

* MODE PINS
VR0 reach0 0 {vdd*(reach-2*floor(reach/2))}
VR1 reach1 0 {vdd*floor(reach/2)}
VPD pd 0 0

* DEVICE AND SLICER LOAD
XDUT inp inn outp outn ibias trim0 trim1 trim2 trim3 reach0 reach1 pd vdd 0 vari_slope
CLP outp 0 50f
CLN outn 0 50f

* ROUTES BETWEEN THE BLOCKS, FROM THE DRAWN MACRO'S EXTRACTION
.include ../cells/wires/vari_slope_wires.spice

* PAD AND ESD LOAD
* The chip's pad and ESD are outside the IP; each input sees 250 fF to ground.
CPADP inp 0 250f
CPADN inn 0 250f

* 100 OHM DIFFERENTIAL SOURCE
RSP sp inp 50
RSN sn inn 50
VCM cm 0 0.6
