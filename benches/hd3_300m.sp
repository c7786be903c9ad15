vari-slope largest input at 300 MHz for -36 dBc of third harmonic
* The input steps from 50 to 400 mVppd across the pins with no channel. Each side of the source
* swings emf, set from the .ac pin ratio at 300 MHz; each step starts again from the operating
* point and runs 100 ns, of which python3 -m varislope.post hd3_300m measures the last 12 periods.
* The steps must equal HD3_300M_STEPS_MVPP in varislope/post.py.
.param code=15
.param reach=0
.param emf=0.0125
.include ../cells/vari_slope.spice
.include fixture.spice
VSP sp cm dc 0 ac 0.5 sin(0 {emf} 300meg)
VSN cm sn dc 0 ac 0.5 sin(0 {emf} 300meg)

.control
save outp outn inp inn sp sn
ac lin 1 300meg 300meg
* emf per side for 1 Vppd across the pins
let scale = 0.25/abs(v(inp,inn)/v(sp,sn))
set scale = "$&scale"
foreach mvpp 50 75 100 125 150 175 200 250 300 350 400
  let emf = $mvpp * 1e-3 * $scale
  alterparam emf = $&emf
  reset
  tran 20p 100n 0 20p
  linearize
  wrdata hd3_300m_{$mvpp}.txt v(outp,outn) v(inp,inn)
end
.endc
.end
