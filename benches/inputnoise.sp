vari-slope input stage alone: noise at 10 MHz referred to the pins
.param ipair=1.1m
VDD vdd 0 {vdd}

* BIAS FROM BENCH CURRENTS
* The nbias diode and the gate replica are those of vs_bias.
IBN vdd nbias 50u
XMNB nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; one tail finger
IREP vdd vgin 50u
XMREP vgin vgin srep 0 sg13_lv_nmos w=6.25u l=0.25u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u
XRREP srep 0 0 rppd w=1u l=23u
XCGIN vgin 0 cap_cmim w=30u l=30u

XDUT inp inn outp outn vgin nbias 0 vs_input

* OUTPUT LOADS
* Each output sees R_L to the output common mode and the core's node capacitance. The pair's
* current comes from vdd through an ideal source, resized after the first .op so that no DC
* flows in R_L and the outputs sit at the common mode.
VCMO cmo 0 0.8
RLP outp cmo 750          ; R_L
RLN outn cmo 750
CLP outp 0 0.85p          ; core output node
CLN outn 0 0.85p
IPP vdd outp {ipair}
IPN vdd outn {ipair}

* PAD AND ESD LOAD
CPADP inp 0 250f
CPADN inn 0 250f

* 100 OHM DIFFERENTIAL SOURCE
RSP sp inp 50
RSN sn inn 50
VCM cm 0 0.6
VSP sp cm dc 0 ac 0.5
VSN cm sn dc 0 ac 0.5

.control
op
alter @ipp[dc] = @ipp[dc] - (v(outp) - 0.8)/750
alter @ipn[dc] = @ipn[dc] - (v(outn) - 0.8)/750
op
alter @ipp[dc] = @ipp[dc] - (v(outp) - 0.8)/750
alter @ipn[dc] = @ipn[dc] - (v(outn) - 0.8)/750
op
wrdata op.txt v(outp) v(outn)
ac dec 20 1meg 100meg
let gain = v(outp,outn)/v(inp,inn)
wrdata gain.txt gain
noise v(outp,outn) vsp dec 20 1meg 100meg
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
