.subckt vari_slope inp inn outp outn ibias trim0 trim1 trim2 trim3 reach0 reach1 pd vdd vss
* The leaf cells come from their own files (vs_input, vs_core, vs_buffer, vs_bias), included
* by the testbench or the sign-off netlist, so a drawn block replaces its schematic. The routes
* between the blocks come from cells/wires/vari_slope_wires.spice, written from the drawn macro's
* extraction and included by the testbench.
XBIAS ibias trim0 trim1 trim2 trim3 pd nbias nvdta vgin vrefo vrefz vdd vss vs_bias
XIN inp inn op on vgin nbias vss vs_input
XCORE op on zp zn zp zn cmo cmo cmz cmz nvdta nbias vrefo vrefz reach0 reach1 pd vdd vss vs_core  ; loop-break ports joined
XBUF op on outp outn vdd vss vs_buffer
XROUTES op on outp outn zp zn cmo cmz nbias nvdta vgin vrefo vrefz vss vari_slope_routes
.ends vari_slope
