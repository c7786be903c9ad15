* The drawn macro carries its own routes, so they are empty in the schematic that it is matched to.
.subckt vari_slope_routes op on outp outn zp zn cmo cmz nbias nvdta vgin vrefo vrefz vss
.ends vari_slope_routes

.include vs_bias.spice
.include vs_input.spice
.include vs_core.spice
.include vs_buffer.spice
.include vari_slope.spice
