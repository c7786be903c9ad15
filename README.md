# vari-slope

vari-slope is a half-order continuous-time linear equalizer for the receive front end of a
1 Gb/s serial link, in IHP SG13G2 at 1.2 V. Its gain follows the shelf

    H(s) = (1 + (s/wz)^0.5) / (1 + (s/wp)^0.5),   fz = 2.5 MHz, fp = 250 MHz

which rises 10 dB per decade, so it can undo a trace whose loss climbs at the same rate. The
shelf comes from a fractional-order inductor at the output node. A fully differential VDTA
in a gyrator loop is loaded at its Z node by a 7th-order CFE ladder of rppd and cap_cmim
whose admittance follows s^0.5, and the gyrator turns that into an impedance rising as s^0.5
in parallel with R_L. A capacitor across the input pair's degeneration cancels the output
node's pole, so the gain follows the shelf up to the link's Nyquist frequency of 500 MHz. A
4-bit trim sets the VDTA current. It trims the boost rather than setting the shelf's height:
at tt it moves the boost from 1 to 100 MHz from 9.17 dB at code 0 to 10.36 dB at code 15,
against 10.2 dB for the ideal shelf, and at ss_hot from 8.36 to 9.79 dB (the run named under
Results).
Two static reach pins switch conductance in parallel with the Z node's sense resistors, which
moves the shelf's corner and its rise together for a shorter trace (20, 17, 14 and 12.7 dB
of rise), and a `pd` pin powers the IP down to leakage.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv_nmos, sg13_lv_pmos,
rppd, rhigh and cap_cmim. The ladder is written by a generator in the Python package
`varislope`. Each of the four blocks, the input stage `vs_input`, the core `vs_core` (the VDTA,
its CMFB amplifiers `vs_cmfb` for the output pair and `vs_cmfbz` for the Z pair, the ladder and
the sense resistors), the buffer `vs_buffer` and the bias block `vs_bias`, is drawn by its own
KLayout script, and `layout/vari_slope.py` assembles them into one macro. Every row is
simulated on the blocks' extractions with the routes between them taken from the macro's
extraction, and the macro's own configuration judges the shape, the gap at 500 MHz and the eye
on the extraction of the whole drawn macro.

## Block diagram

```
              +-----------+   op,on   +-----------------------------+   +-----------+
 inp  ------->| vs_input  |---------->| vs_core                     |-->| vs_buffer |--> outp
 inn  ------->| 50 ohm,   |           |  vs_vdta: gmF -> Z -> gmS   |   | followers |--> outn
              | AC couple,|           |  vs_ladder across zp, zn    |   +-----------+
              | peaking   |           |  vs_cmfb, vs_cmfbz, R_L, R_z|
              | input pair|           |  reach segments, pd devices |<-- reach0, reach1, pd
              +-----------+           +-----------------------------+
                    ^  vgin, nbias          ^  nbias, nvdta, vrefo, vrefz
                    |                       |
 ibias, trim0..3, pd ------- vs_bias -------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | line input, 100 ohm differential termination, AC coupled |
| `outp`, `outn` | out | equalized output for the slicer, common mode 0.31 to 0.45 V over the corners (operating points at codes 0 and 15 on the netlists of the CI run at commit 2a7be14, before the mode devices were added), 50 fF load each |
| `ibias` | in | 50 uA sourced from vdd |
| `trim0` to `trim3` | in | static trim code, 0 or vdd, `trim3` the most significant; code 8 is nominal |
| `reach0`, `reach1` | in | static reach, 0 or vdd, `reach1` the more significant; reach 0 (both at vss) is the specification's shelf |
| `pd` | in | power-down at vdd; `ibias` is expected to be off with it |
| `vdd`, `vss` | supply | 1.2 V, 1.14 to 1.26 V |

`vs_core` also brings out its loop-break ports, joined in `vari_slope` and opened by the
stability benches: `zgp zgn` (the gmS gates, for the gyrator loop) and `cmoa cmza` (the CMFB
amplifier outputs, for the two common-mode loops).

## Results

The figures are the worst over the corners and codes that each row runs, from the `.ci/run`
at commit 6f2979e in a clean clone with an empty HOME. The commits after it change documents
and the datasheet generator's naming of a bench that simulates kit devices alone (its unit
tests were run outside that CI run). The corners are
tt (1.2 V, 27 C), ss_cold (1.14 V, 0 C, worst-case passives), ss_hot (1.14 V, 85 C,
worst-case passives) and ff_hot (1.26 V, 85 C, best-case passives). In the rows
of `signoff/vari_slope.toml` every block is its own extraction (Magic, capacitance only),
joined with the routes of `cells/wires/vari_slope_wires.spice` ("extracted blocks"). The rows
of `signoff/vari_slope_macro.toml` run on one extraction of the whole drawn macro ("extracted
macro"), and each block's locked row on that block alone from its extraction.

| Row | Limit | Figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| shape_tt, 1 to 100 MHz, code 8 | at most 1.5 dB | 0.132 dB | tt, code 8 | extracted blocks | 6f2979e | met |
| shape, at the best code | at most 1.5 dB | 0.365 dB | ff_hot | extracted blocks | 6f2979e | met |
| shape_200m, 1 to 200 MHz, stretch | at most 1.0 dB | 0.434 dB | tt | extracted blocks | 6f2979e | met |
| noise at 10 MHz, pins | at most 12 nV/rtHz | 10.3 nV/rtHz | ss_hot | extracted blocks | 6f2979e | met |
| hd3, 200 mVppd, 10 MHz, code 15 | at most -36 dBc | -62.2 dBc | ff_hot, code 15 | extracted blocks | 6f2979e | met |
| cmfb_pm_out, codes 0 and 15 | at least 55 deg | 93.6 deg | ff_hot, code 0 | extracted blocks | 6f2979e | met |
| cmfb_pm_z, codes 0 and 15 | at least 55 deg | 79.5 deg | tt, code 15 | extracted blocks | 6f2979e | met |
| dm_loop_pm, codes 0 and 15 | at least 55 deg | 130.9 deg | ss_cold, code 15 | extracted blocks | 6f2979e | met |
| startup, codes 0 and 15, from both rails | at most 30 us | 13.8 us | ss_cold, code 15 | extracted blocks | 6f2979e | met |
| offset, sigma of 30 samples | at most 4 mV | 2.79 mV | tt, code 8 | extracted blocks | 6f2979e | met |
| power, code 15 | at most 8 mW | 7.05 mW | tt, code 15 | extracted blocks | 6f2979e | met |
| model_boost | at most 0.5 dB | 0.104 dB | ss_hot | model against extracted blocks | 6f2979e | met |
| eye, stretch | at least 50% | 90.0% | ff_hot | model | 6f2979e | met |
| search_bench, search_reset, search_slack_slow, search_slack_fast, search_route | locked | none |  | logic not built | 6f2979e | not built, listed |
| macro_shape (vari_slope_macro) | at most 1.5 dB | 0.365 dB | ff_hot | extracted macro | 6f2979e | met |
| input_noise (vs_input), 10 MHz, the input stage alone | at most 12 nV/rtHz | 3.85 nV/rtHz | ss_hot | extracted vs_input | 6f2979e | met |
| buffer_hd3 (vs_buffer), 200 mVppd, 10 MHz, the followers alone | at most -36 dBc | -81.9 dBc | ss_cold | extracted vs_buffer | 6f2979e | met |
| bias_power (vs_bias), code 15, the bias block alone | at most 8 mW | 0.398 mW | tt, code 15 | extracted vs_bias | 6f2979e | met |
| cm_hold (project row) | at most 10 mV | 6.55 mV | ff_hot, code 15 | extracted blocks | 6f2979e | met |
| cm_hold_mismatch (project row), 10 samples at tt and ss_hot | at most 10 mV | 6.27 mV | ss_hot, code 15 | extracted blocks | 6f2979e | met |
| z_headroom (project row), 10 MHz, code 15 | at least 50 mV | 76.6 mV | ss_hot, code 15 | extracted blocks | 6f2979e | met |
| z_headroom_lf (project row), 300 kHz and 1 MHz, code 15 | at least 50 mV | 56.8 mV | ss_hot, code 15 | extracted blocks | 6f2979e | met |
| cmfb_headroom (project row), three tones, codes 0 and 15 | at least 50 mV | 61.4 mV | ss_hot, code 0 | extracted blocks | 6f2979e | met |
| hd3_lf (project row), 1 MHz, codes 0 and 15 | at most -36 dBc | -32.8 dBc | ss_cold, code 0 | extracted blocks | 6f2979e | missed, listed |
| hd2 (project row), code 15 | at most -55 dBc | -86.4 dBc | ss_hot, code 15 | extracted blocks | 6f2979e | met |
| nyquist_gap (project row) | at most 1.5 dB | 0.724 dB | ss_cold | extracted blocks | 6f2979e | met |
| nyquist_gap (project row, vari_slope_macro) | at most 1.5 dB | 0.723 dB | ss_cold | extracted macro | 6f2979e | met |
| nyquist_gap_low_supply (project row), ff_hot at 1.14 V | at most 1.5 dB | 0.477 dB | ff_hot, at 1.14 V | extracted blocks | 6f2979e | met |
| shape_reach (project row), reaches 1 to 3, best code | at most 1.5 dB | 0.311 dB | ff_hot, reach 1 | extracted blocks | 6f2979e | met |
| nyquist_gap_reach (project row), reaches 1 to 3 | at most 1.5 dB | 0.917 dB | ss_cold, reach 1 | extracted blocks | 6f2979e | met |
| nyquist_gap_low_supply_reach (project row), reaches 1 to 3, ff_hot at 1.14 V | at most 1.5 dB | 0.253 dB | ff_hot, reach 1, at 1.14 V | extracted blocks | 6f2979e | met |
| hd3_reach (project row), reaches 1 to 3, code 15 | at most -36 dBc | -54.9 dBc | ff_hot, code 15, reach 3 | extracted blocks | 6f2979e | met |
| swing (project row), output node for the HD3 stimulus, code 15 | at most 400 mVppd | 286.4 mVppd | ss_cold, code 15 | extracted blocks | 6f2979e | met |
| swing_reach (project row), reaches 1 to 3, code 15 | at most 400 mVppd | 347.3 mVppd | ss_cold, code 15, reach 3 | extracted blocks | 6f2979e | met |
| cmfb_pm_z_reach (project row), reach 3, codes 0 and 15 | at least 55 deg | 81.9 deg | ff_hot, code 0, reach 3 | extracted blocks | 6f2979e | met |
| reach_switch (project row), spread of the reach switches | at most 0.1 dB | 0.0546 dB | ss_cold | kit devices, .op | 6f2979e | met |
| pd_current (project row), pd high, codes 0 and 15 | at most 10 uA | 3.75 uA | ff_hot, code 15 | extracted blocks | 6f2979e | met |
| wake (project row), codes 0 and 15 | at most 30 us | 15.4 us | ss_cold, code 0 | extracted blocks | 6f2979e | met |
| mode_settle (project row), reach 0 to 3 and back, codes 0 and 15 | at most 5 us | 0 us | every corner | extracted blocks | 6f2979e | met |
| nyquist_gap_low_supply (project row, vari_slope_macro) | at most 1.5 dB | 0.476 dB | ff_hot, at 1.14 V | extracted macro | 6f2979e | met |
| eye_ac (project row) | at least 70% | 89.7% | ff_hot | extracted blocks | 6f2979e | met |
| eye_ac (project row, vari_slope_macro) | at least 70% | 89.7% | ff_hot | extracted macro | 6f2979e | met |
| eye_ac15 (project row), PRBS15 | at least 70% | 84.5% | ff_hot | extracted blocks | 6f2979e | met |
| model_fit (project row), 1 MHz to 1 GHz | at most 1 dB | 0.371 dB | ss_cold | model against extracted blocks | 6f2979e | met |
| model_boost_codes (project row), codes 0 and 15 | at most 0.5 dB | 0.104 dB | ss_hot | model against extracted blocks | 6f2979e | met |
| model_fit_codes (project row), codes 0 and 15 | at most 1 dB | 0.391 dB | ss_cold | model against extracted blocks | 6f2979e | met |
| model_fit_reach (project row), reaches 1 to 3 | at most 1 dB | 0.369 dB | ss_cold | model against extracted blocks | 6f2979e | met |
| eye_reach (project row), every reach behind its own trace | at least 80% | 90.0% | ff_hot | model | 6f2979e | met |
| zero_tt (project row), fitted shelf zero | 1.875 to 3.125 MHz | 1.94 MHz | tt | block fit on extracted blocks | 6f2979e | met |
| core_pm_z (vs_core), vs_core alone | at least 55 deg | 80.3 deg | ff_hot, code 15 | extracted core | 6f2979e | met |
| layout_rules (project row), LU.b and wide-metal spacing, each block and the macro | 0 | 0 | all | drawn blocks and macro | 6f2979e | met |
| z_balance (project row) | at most 2% | 0.540% | tt | drawn core | 6f2979e | met |

The best trim codes are 8 at tt, 3 at ss_cold and 15 at ss_hot and ff_hot. At the hot corners
the shape error still falls with the code at code 15, by less than 0.01 dB a code, so the trim
has no range left above there (design failure notes). `nyquist_gap` is the distance under the
shelf at 500 MHz once the flat gain that the shape error removes is taken out, and `eye_ac` is
the PRBS7 eye at 1 Gb/s through the half-order trace and the transistors' own .ac gain, taken
as a periodic linear response, against the channel-free eye. Both are linear figures from the
transistors. The trace's 2 x 50 ohm source drives the circuit's own input impedance, from
v(inp,inn)/v(sp,sn) of the same .ac. `eye_ac15` is the same eye for PRBS15 from a .ac of the
best code that starts at 10 Hz, since PRBS7's lowest line (7.9 MHz) hides the input coupling
corner near 69 kHz and the ladder's DC path. The model's transient eye, the specification's
figure, reads 96.8%, 100.9%, 99.1% and 90.0% at tt, ss_cold, ss_hot and ff_hot, beside
97.2%, 101.2%, 99.0% and 89.7% for `eye_ac` and 93.9%, 98.4%, 95.1% and 84.5% for
`eye_ac15`. An eye above 100% comes from the input impedance at the slow corners (109 ohm at
1 MHz at ss_cold), which takes 2 x 109/209 = 1.043 times the share of the source that
100 ohm would.

The noise row is referred to the pins V(inp,inn), and the same noise referred to the source EMF
is printed beside it (`in_emf_nv`). The kit's rppd and rhigh make thermal noise in .noise
(`tests/test_resistor_noise.py` compares each with 4kTR), so no noise source is added for them.

`hd3_lf` misses at the lowest codes. A run of its bench at codes 0 to 3 and 15 at ss_cold and
tt, outside CI, gave these figures (`signoff sim signoff/vari_slope.toml hd3lf --corner
ss_cold,tt --at code=0,1,2,3,15` at commit f23407e, the design of the CI run):

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 15 | Lowest code that holds |
|---|---|---|---|---|---|---|
| ss_cold | -32.8 dBc | -35.7 dBc | -38.2 dBc | -40.6 dBc | -61.1 dBc | 2 |
| tt | -35.7 dBc | -38.3 dBc | -40.7 dBc | -43.0 dBc | -64.4 dBc | 1 |

At 1 MHz the gyrator loop drives gmS's signal current to about two thirds of its bias at
code 0, so the row is listed with three recorded attempts. The best codes at both corners lie
above the lowest code that holds.

The largest input at 300 MHz is a datasheet figure that no row reads. With no channel the gain
from the pins is higher at 300 MHz than at 10 MHz, so `make hd3_300m` runs the `hd3_300m` bench
of `benches/datasheet.toml` once on the extracted blocks at ss_cold and code 15. It steps a
300 MHz sine from 50 to 400 mVppd across the pins and prints the pin swing where HD3 first
rises above -36 dBc, interpolated on log amplitude, at every reach. At commit e41743d, whose
circuit is that of the CI run, it reads 158.4, 159.0, 159.9 and 160.4 mVppd at reaches 0 to 3
(at reach 0, HD3 -39.8 dBc at 125 mVppd, -36.9 at 150 and -32.2 at 200). The gain at
300 MHz is set by the top of the shelf, which the reach hardly moves, so a short trace,
which delivers more of the launched swing, has no more room at 300 MHz than the long one.
Each step runs 100 ns and measures the last 12 periods, and the run took 16 minutes of wall
time, one thread for each reach.

The datasheet, `doc/datasheet.rst`, gives the same table with the gain, shape, noise, model and
eye plots of that run.

## Headroom over the whole range

The Z stack is a Z load, the gmS pair's VGS and its tail in series from vdd. At ss, 85 C and
1.14 V the first cut needed more than the supply, and the Z swing grows as the tone falls,
because at low frequency the loop takes nearly all the input current through gmS. The core
holds every device of the stack above VDsat with these sizes:

- every nvdta mirror on a 24u x 1u unit, which takes the tails' VDsat from 0.26 to 0.19 V;
- gmF on 3 of its former 7 units, which lowers its VGS for its own tails and the Z loads'
  current;
- gmS degeneration of about 490 ohm and gmF's of 880 ohm, which keep T0 and swing Z about 30%
  less than 750 and 490 ohm did;
- Z loads of 360u x 1u (VDsat 0.16 V at ss_hot) and a CMFB share of 84 um, about 27%;
- vrefz at 0.73 vdd and vrefo at 2/3 vdd from one rhigh divider;
- a Z amplifier of its own, `vs_cmfbz`, on one nvdta unit with its mirror sized like the cmz
  diode.

The output CMFB amplifier's reference-side pair has its drain on cmo, which sat at 0.51 V at
ss_hot and left the pair under VDsat. The output CMFB share is now 58.8 um against 112.2 um of
fixed load, the output load replica leans 7% towards its nvdta unit so that the share stays
near the same fraction at every code, and the amplifier's input quad is 4u x 2u on half-unit
tails with a 15 um mirror. cmo now sits at 0.59 V at ss_hot and code 15. The share and the
fixed load together keep the output node's drawn width (171.0 um a side against 172.2 um),
and the halved tails take power at code 15 from 7.02 to 6.97 mW.

The `headroom` bench drives 200 mVppd across the pins at 300 kHz, 1 MHz and 10 MHz, each run
with its source set from the pin gain at its own tone, and reads the least VDS - VDsat of every
core device. It names each extracted finger after the schematic device with the same kind,
gate and pair of source and drain nets, and writes every core device's margin at each tone to
`headroom.txt` in its run folder. The input coupling leaves an offset at the gates that decays
with a time constant of up to 3.9 us (ss_cold), so the low tones settle for 16 us at 1 MHz and
20 us at 300 kHz and measure two periods. It prints:

| Figure | Devices | Tones | Row |
|---|---|---|---|
| `margin_mv` | Z loads, gmF and gmS with their tails, the Z load replica and the cmz sink | 10 MHz | `z_headroom`, code 15 |
| `margin_lf_mv` | the same | 300 kHz and 1 MHz | `z_headroom_lf`, code 15 |
| `cmfb_margin_mv` | every device of both CMFB amplifiers | all three | `cmfb_headroom`, codes 0 and 15 |

In the CI run the figures at code 15 are:

| Corner | `margin_mv` | `margin_lf_mv` | `cmfb_margin_mv` |
|---|---|---|---|
| tt | 103.1 mV | 87.7 mV | 137.7 mV |
| ss_cold | 100.5 mV | 85.5 mV | 103.5 mV |
| ss_hot | 76.6 mV | 56.8 mV | 64.0 mV |
| ff_hot | 83.1 mV | 79.8 mV | 142.9 mV |

The least over the CMFB amplifiers at code 0 is 61.4 mV (ss_hot). The crossing of ff
transistors, 1.14 V and 85 C reads 69.3 mV at 10 MHz and 55.5 mV at low frequency (`make
crossings` at commit f294467, doc/crossings.rst). Two devices outside the rows' groups are
worth knowing. The fixed output loads leave saturation on the peaks of the 10 MHz swing at the
hot corners, by 31 mV at ss_hot and code 15 and by 10 mV at ff_hot and code 15, and the gmS pair
keeps 32.5 mV at ff_hot and code 0 at 10 MHz, where the output swings most. HD3 at 10 MHz reads
-62.2 dBc or better, and no row holds these devices (the bench's `headroom.txt` lists every
device).

The mismatch set behind the design review's F2 (`signoff sim signoff/vari_slope.toml cmhold
--corner ss_hot --at code=15 --samples 10`) runs in CI as part of `cm_hold_mismatch`. In the
CI run the larger of the two common-mode errors reads 3.0 mV at ss_hot and code 15 without
mismatch, and the ten samples hold it within 1.6 to 6.3 mV, where they read up to 13.9 mV before
the repair. Over both corners and codes the worst sample reads 6.27 mV, at ss_hot and code 15,
against 9.30 mV before the reach and power-down devices were added, because the seeded draws
follow the netlist's order (design failure notes). A vrefz from a replica of the stack was weighed
and left out, because at ff_hot it would put Z about 145 mV lower, where gmF itself leaves
saturation.

The gain at typical against the ideal shelf, drawn by `python3 -m varislope.plot` (the plot
step of `make main`) from the best code's trace of the CI run's shape search at tt, on the
extracted blocks:

![Gain at tt against the ideal shelf](doc/gain_tt.png)

## The drawn macro

`layout/vari_slope.py` places the four block layouts and types the routes between them into
`build/layout/vari_slope.gds`: 360.99 x 950.46 um, 0.343 mm2 inside the supply rings (the LVS
figure of the macro's configuration). The core sits at the top, the buffer and the bias block
in the row below it, and the input stage at the bottom, centred on the line between the core's
outputs. `op`/`on` run from the input stage up to the core and across to the buffer, and
`outp`/`outn` from the buffer down to the bottom edge, each pair mirrored, so its two routes
have the same length and the same neighbours. The supplies ring the macro in Metal5, vdd inside
and vss outside, and each block's supply reaches its ring through straps that cross the vdd
ring in TopMetal1.

![vari_slope layout](doc/vari_slope_layout.png)

Pins, measured from the lower left corner of the macro's outline:

| Pin | Layer | Edge | Position |
|---|---|---|---|
| `outp` | Metal4 | bottom | x = 50.88 um |
| `inp` | Metal4 | bottom | x = 120.61 um |
| `inn` | Metal4 | bottom | x = 195.21 um |
| `outn` | Metal4 | bottom | x = 261.53 um |
| `pd`, `trim0`, `trim1`, `trim2`, `trim3`, `ibias` | Metal4 | right | y = 160.49, 161.49, 162.49, 163.49, 164.49 and 165.49 um |
| `reach1`, `reach0` | Metal4 | right | y = 252.08 and 253.08 um |
| `vdd` | Metal5 | inner ring, 4 um wide | 3 um outside the blocks |
| `vss` | Metal5 | outer ring, 4 um wide | 2 um outside the vdd ring |

Each block is signed off on its own by its configuration: `signoff/vs_input.toml` runs the
noise row on the input stage alone (`inputnoise`, 100 ohm source, its outputs loaded like the
core's output node, its bias from bench currents), `signoff/vs_buffer.toml` the HD3 row on the
followers alone (`bufferhd3`, 200 mVppd at 10 MHz, 50 fF a side) and `signoff/vs_bias.toml` the
power row on the bias block alone (`biaspower`, code 15, its outputs sunk by diodes sized like
the ones they feed). Each passes the kit's DRC and LVS and `layout/rules.py`.
`signoff/vari_slope_macro.toml` runs DRC, LVS and extraction of the whole macro against
`cells/vari_slope_macro.spice`, the four blocks joined as in `vari_slope`, and then the `shape`
bench on that extraction for the locked `macro_shape` and the project's `nyquist_gap`,
`nyquist_gap_low_supply` and `eye_ac`, with `layout_rules` on its GDS.

`make wires` extracts the four blocks and the macro and writes
`cells/wires/vari_slope_wires.spice` with `python3 -m varislope.wires`: for every coupling
capacitor of the macro's extraction it takes away what the blocks' own extractions hold on the
same pair of nets, and keeps the rest as the routes' share, as couplings between top-level
signal nets and to vss otherwise. The file names the run that made it, and every bench of
`signoff/vari_slope.toml` includes it, so the rows run on the four extractions with the routes.
The routes add 13.0 and 12.1 fF to vss on `op` and `on`, 21.7 and 23.2 fF on `outp` and
`outn`, and 15.7 fF between `vgin` and `vrefo`, where the two bias lines run side by side
(the routes file of the layout of commit 671a69b).

The `nodeprobe` bench of the macro's configuration splits the core's output node by device at
500 MHz: each element of the flat extraction on `op` or `on` gets a 0 V source in series, a
differential ac current drives the node with the inputs quiet and the gyrator opened (zp and
zn held to vss by 1 F), and each device's current over the node voltage gives its share of C
and G. At ff_hot on 1.14 V and code 8, on the design of commit cef2e77, `op` carries
577 fF and 2.11 mS:

| Devices on `op` | C | G |
|---|---|---|
| input pair drains | 164.8 fF | 756 uS |
| follower gates | 88.2 fF | -13 uS |
| wiring, the core's own and the routes | 83.1 fF | 0 |
| gmF gates | 78.7 fF | 0 |
| fixed output loads | 75.5 fF | 704 uS |
| gmS drains | 54.4 fF | 147 uS |
| output CMFB loads | 31.2 fF | 26 uS |
| sense resistor R_L | 1.1 fF | 491 uS |

The pole of that node sits at 581 MHz there (505 MHz at ss_cold, 561 fF and 1.78 mS). The
input pair's drains are the largest share, and the followers went from 40u x 0.5u to
56u x 0.5u, 20 fF more a side, to bring the offset down (design failure notes). The peaking
capacitor stays at 65 um: on the macro's extraction the gap reads -0.02 to 0.72 dB over the
corners, and a larger capacitor, which would lower it, moves every best code down (design
failure notes).

### The drawn core

`layout/vs_core.py` draws `vs_core` on the kit's SG13_dev PCells in 228 604 um2 (the LVS
figure of the CI run above). The ladder's 84 cmim units sit in a 9 by 14 array with a ring of
dummies, over one rppd array of the ladder and sense resistors. gmF, gmS and both CMFB input
quads are common-centroid rows with dummies, the PMOS load pairs are interdigitated, and the
NMOS groups sit in substrate-tie rings. The two CMFB amplifiers are drawn by one function with
their own quad, tail and mirror sizes. `signoff run signoff/vs_core.toml` passes the kit's DRC and
LVS, simulates the core's Z-loop margin on the extraction, counts LU.b and the wide-metal
spacing rules with `layout/rules.py`, and compares the Z nodes with `layout/balance.py`. Its
verdict in that run was SIGNOFF PASS.

The ladder's sections are chained with the largest in the middle and the others placed
alternately towards zp and zn in falling size, and the bottom plates alternate from section to
section, so neither Z node carries a bottom plate. As first drawn, in order of size from zp
with each section's bottom plates on its zp side, the bottom plates turned part of the
differential signal into common mode, and the second harmonic on the extracted core read
-47.7 dBc at ss_cold, code 15. zn still carries the top plate of the last section, and an 11 by
11 um Metal4 plate on zp under the lower left dummy matches what that plate couples to its
neighbours. `layout/balance.py` sums every extracted capacitor on each Z node and reads 175.7
and 174.8 fF (0.54% of the smaller, the project row `z_balance`), with the reach segments and
the power-down devices drawn. Capacitance from a Z node into the ladder's
own nodes carries almost no common-mode current, so the plate costs 3 to 8 dB of HD2, which
stays under -80 dBc (design failure notes).

## Reach and power-down modes

The reach pins set how much of the shelf the equalizer applies. The shelf's zero follows G_z²
and its rise 1 + T0 falls as 1/G_z, while the top of the shelf stays near 250 to 350 MHz, so
conductance switched in parallel with R_z gives a shorter trace less rise, starting higher.
`reach0` adds XRAP/XRAN and `reach1` adds XRBP/XRBN, one rppd segment a side beside R_z, each
in series with a PMOS switch at its `zmid` end, where the swing is smallest. Each switch is
driven through an inverter in the core, so a pin at vss leaves its segment off, and reach 0
is the specification's shelf. R_z carries only the differential current, so the segments
leave the Z common-mode loop alone except for their capacitance.

| reach1, reach0 | Reach | G_z / G_z0, table | G_z / G_z0, fitted at tt | Rise | fz | fp |
|---|---|---|---|---|---|---|
| 0, 0 | 0 | 1 | 1 | 20 dB | 2.5 MHz | 250 MHz |
| 0, 1 | 1 | 1.48 | 1.479 | 17 dB | 5.5 MHz | 275 MHz |
| 1, 0 | 2 | 2.25 | 2.247 | 14 dB | 12.7 MHz | 320 MHz |
| 1, 1 | 3 | 2.73 | 2.727 | 12.7 dB | 18.6 MHz | 345 MHz |

The segments were sized against G_z0 = 0.297 mS a side, the fitted Z-node conductance at tt
and code 8, with each switch's on-resistance counted in its segment: 6.28 kohm of rppd and
754 ohm of switch (5u x 0.13u) for reach0, 2.39 kohm and 315 ohm (12u x 0.13u) for reach1,
11 and 12% of the segment at tt. At ss_cold the switches have little overdrive and reach 14 and
15%, at ff_hot 9%. The `reachswitch` bench reads both switches and segments at .op at each
corner and turns the switches' spread beyond that of the rppd into a shift of each reach's
G_z, and so of its shelf: the row `reach_switch` reads 0.055 dB of shape error at worst
(ss_cold), against 0.1 dB. The model bench fits G_z at every reach from the Z node alone; the
fitted ratios are in the table.

The extracted core carries the segments as two rppd rows beside R_z, mirrored about the
array's centre, and the four switches in one small well at the centre, beside `zmid`. Against
the core drawn before them, the extraction adds 0.6 and 1.0 fF on `outp` and `outn` and 3.2
and 2.0 fF on `zp` and `zn`, the pd devices and the switch gate lines included (every
capacitor on the net summed, as `layout/balance.py` does, at commit ff841b7 against c6a0907).
`z_balance` reads 0.54%.

At every reach the trim search runs again, and each reach is judged against its own shelf at
its own best code (the run named under Results):

| Reach | Corner | Best code | Shape error | Gap at 500 MHz | Model eye, its code |
|---|---|---|---|---|---|
| 1 | tt | 5 | 0.13 dB | 0.22 dB | 97.2%, code 5 |
| 1 | ss_cold | 1 | 0.12 dB | 0.92 dB | 101.3%, code 1 |
| 1 | ss_hot | 15 | 0.14 dB | 0.13 dB | 101.0%, code 11 |
| 1 | ff_hot | 15 | 0.31 dB | -0.08 dB | 90.9%, code 15 |
| 2 | tt | 4 | 0.13 dB | 0.15 dB | 97.3%, code 3 |
| 2 | ss_cold | 0 | 0.12 dB | 0.84 dB | 101.4%, code 0 |
| 2 | ss_hot | 7 | 0.12 dB | 0.57 dB | 101.5%, code 6 |
| 2 | ff_hot | 15 | 0.26 dB | -0.29 dB | 91.6%, code 15 |
| 3 | tt | 3 | 0.13 dB | 0.18 dB | 97.1%, code 2 |
| 3 | ss_cold | 0 | 0.16 dB | 0.68 dB | 101.2%, code 0 |
| 3 | ss_hot | 5 | 0.13 dB | 0.66 dB | 101.5%, code 4 |
| 3 | ff_hot | 15 | 0.24 dB | -0.41 dB | 91.9%, code 15 |

The flat gain rises as the rise falls. At tt and code 8 the gain at reach 3 is 5.8 dB higher
at 100 kHz and 1.8 dB higher at 10 MHz than at reach 0 (the gain files of the run named under
Results), so the output node swings more for the HD3 stimulus: 347 mVppd at ss_cold and reach 3 against
400 mVppd for +-100 mV a side, and HD3 stays at -54.9 dBc or better. The input degeneration is
therefore not switched with the reach. The model's eye is taken behind the inverse of each
reach's shelf at the code whose model gain fits that shelf best. The best code reaches the
ends of the trim at ss_cold (code 0 at reaches 2 and 3) and at ff_hot (15 at every reach),
as at reach 0 at the hot corners.

With `pd` at vdd the bias block pulls `ibias`, `nbias`, `nvdta` and `vgin` to vss and
`pbias` and the DAC mirror's gate to vdd, and opens the reference divider. The core pulls its
PMOS load gates and both CMFB controls to vdd and `op`, `on`, `zp` and `zn` to vss, so the
input pair, the followers and every mirror carry no current. The `modes` bench runs the
equalizer from its operating point, switches the reach from 0 to 3 and back, then takes `pd`
high and low twice with `ibias` following it, at codes 0 and 15 and every corner:

| Figure | Limit | Worst | Where |
|---|---|---|---|
| `pd_current`, supply current with `pd` high | at most 10 uA | 3.75 uA | ff_hot, code 15 |
| `wake`, from `pd` falling to the start-up criteria | at most 30 us | 15.4 us | ss_cold, code 0 |
| `mode_settle`, from a reach change to the start-up criteria | at most 5 us | 0 us | every corner |

A reach change moves the output and Z common modes by 6.6 mV at most (ff_hot, code 15), inside
the start-up criteria's 10 mV, so `mode_settle` reads 0. The supply current with `pd` high is
0.09 uA at tt and 3.75 uA at ff_hot, all of it leakage.

The planted fault of the power-down leaves the pull-down on `outn` out of the schematic and
the layout. It is not caught: the output sense resistors R_L join `outn` to `outp`, so the
remaining pull-down holds both nodes, and `pd_current` reads the same with the fault. It runs
in CI and stands in `signoff/pending` as not caught (design failure notes).

## Model and eye

`model/vari_slope.va` is a Verilog-A model of the whole equalizer, compiled by OpenVAF
(`make model`). It holds the input high-pass and termination, Gm1 with the input stage's
peaking zero and pole, the output node with R_L, C_out and a share of C_out behind its own
resistance, the two transconductors gmF and gmS, the Z node with G_z and C_z, the CFE ladder
from ddt() on internal nodes with the generator's element values, and the followers' gain and
pole. The trim code is its instance parameter `code`. `varislope/fit.py` fits the parameters
at each corner from simulations of the blocks alone on their extractions, with the routes, at
codes 0, 8 and 15.
The output node, the Z node with the ladder's two scales, and both transconductors move with
the VDTA current I(code) = I_nom (0.5 + code/16), so the model takes each of their parameters
from the parabola in sqrt(I/I_nom) through its three fits. The termination, the input stage and
the followers carry no VDTA current and keep the fit at code 8. The whole circuit's gain is
compared only up to 30 MHz, as a check, so the boost at 100 MHz and the response above are
predictions.

The `model` bench compares the compiled model with the transistors' gain at all sixteen codes,
which the code sweep of the shape search already gives, and prints:

| Figure | Meaning | Row |
|---|---|---|
| `boost_err_db` | magnitude of the model's 1 to 100 MHz boost less the transistors', best code | `model_boost` |
| `fit_err_db` | largest gain difference from 1 MHz to 1 GHz, best code | `model_fit` (project) |
| `boost_err_codes_db`, `fit_err_codes_db` | the same two, the larger of codes 0 and 15 | `model_boost_codes`, `model_fit_codes` (project) |
| `boost_err_all_db`, `fit_err_all_db` | the same two, the largest over all codes | none |
| `fz_mhz` | shelf zero (G_z/C_F)^2/2pi of the model at the best code | `zero_tt` (project) |

The run folder keeps the three fits in `fitted.txt` and the figures of every code in
`codes.txt`. We chose the square root of the current because a transconductance follows it.
At ss_hot, fits at codes 4 and 12 lay within 0.17% of that parabola for every parameter, where
a parabola in the code itself missed gmF by 0.6% (one-off fits on the extracted core at commit
1af3ca8, by a script that is not committed). In the CI run the bench gives:

| Corner | Best code | boost_err_db | fit_err_db | boost_err_codes_db | fit_err_codes_db | fz_mhz |
|---|---|---|---|---|---|---|
| tt | 8 | 0.077 | 0.326 | 0.087 | 0.380 | 1.94 |
| ss_cold | 3 | 0.070 | 0.371 | 0.101 | 0.391 | 1.50 |
| ss_hot | 15 | 0.104 | 0.277 | 0.104 | 0.359 | 1.76 |
| ff_hot | 15 | 0.077 | 0.278 | 0.077 | 0.366 | 2.51 |

At ss_hot and code 0 the model's boost read 8.41 dB against 8.31 dB on the transistors at
commit a29682f. Without the code the model had read 9.97 dB there (design review, F3). Run back to back on a shared
machine at that commit, the bench took 75 and 79 s at ss_hot on one thread before the code was
added and 94 and 101 s after. The code sweep is 51 to 57 s of that, and the block deck grew
from 18 to 20 s to 31 to 37 s. The lighter gmF degeneration's higher output resistance lowers
G_z, so the fitted zero at tt moved from 2.07 to 1.94 MHz with the re-sizing of the Z stack.

`model/trace.va` is the trace: the half-order shelf with its corners exchanged and a package
pole at 1 GHz, 17.4 dB of loss at 500 MHz. The `eye` bench (`varislope/eye.py`) drives a
PRBS7 PWL pattern at 1 Gb/s with 60 ps edges from 2 x 50 ohm through the trace into the
fitted model with 50 fF on each output, runs 24 pattern periods to settle and measures the
next 8. It prints the eye height at the best sampling phase with the model's flat gain
divided out, against the channel-free eye (`ratio_pct`, the row `eye`), the eye width, and
the transistors' linear `eye_ac_pct` at the same corner. The settling length was checked once
at tt on the extracted core, outside CI, by a one-off script that is not committed: the eye
deck rerun with 8, 16, 24 and 48 settling periods gave heights within 0.01 points of each
other (95.41%).

The datasheet is `doc/datasheet.rst`. `make datasheet RUN="<label>"` writes its results table
and plots from one `signoff run` of both configurations.

## Power-up search

`rtl/vs_search.sv` is the search logic of the architecture's section Eye monitor and power-up
search, in one clock domain, the ring's. Its ports are those of that section: the monitor's
`en`, `th[7:0]`, `range`, `sign` and `dither[1:0]`, the settings `trim[3:0]` and `reach[1:0]`
for `vs_bias` and `vs_core`, `done`, and the pins it passes through while `cal` is low. `en` is
the gate cal AND NOT done AND NOT pd, and the clear that `cal` low or `pd` high applies to every
register is released through two flops on the ring's clock, so a search starts two edges after
`cal` rises. Each setting is held for `HOLD` cycles, then its peak is searched on the 320 mV
range, again on the 160 mV range where it reads under 120, and its 30th percentile follows on
the range kept. A decision is read two edges after its threshold and sign were driven, and the
first two decisions after a threshold change are dropped. `SAMPLES` and `HOLD` are 1024, and
only simulations override them. `make lint` runs Verilator's lint and a Yosys synthesis that
must leave no latch (1,233 cells, 128 of them flops).

The `reset` bench runs the logic in Icarus with every input unknown while `pd` is high, then
through a search after release, and counts the outputs that are ever unknown (`search_reset`,
0). The `search` bench fits the model at tt, takes its .ac at the 2032 harmonics of one PRBS7
period at every one of the 64 settings behind each trace (the specification's and the inverse
of each shorter reach's shelf, each with the 1 GHz pole), and forms each setting's periodic
output at 400 and 800 mVppd launch. `benches/search_tb.sv` runs the logic against a sampler of
that output at the ring's dithered instants with 0.4 mV rms of noise and the comparator offset
at 0 and +-15 mV, with a clock that stops while `en` is low. Its first case drives the whole
sequence (pd, cal to done, cal low, cal high again, pd and then cal dropped during a search),
and a Python reference of the same algorithm replays every decision that the logic counted.
The `searchloss` bench runs the same loop with five noise seeds and judges each choice by the
eye height at the best phase over the peak of the same setting, against the best setting of
the grid.

From the CI run at commit 7722017 (`search_bench` 0 failures over the eight cases at tt, `search_checks` 0 at every corner), the loss against the best setting, mean of five seeds:

| Corner | Trace | 400 mVppd, mean | 800 mVppd, mean | Worst seed | Cycles | Time, both legs on |
|---|---|---|---|---|---|---|
| tt | specification's | 14.8 points | 10.4 points | 25.4 | 513482 | 5.52 ms |
|  | inverse reach 1 | 18.2 points | 16.1 points | | | |
|  | inverse reach 2 | 4.8 points | 10.8 points | | | |
|  | inverse reach 3 | 6.0 points | 7.6 points | | | |
| ss_cold | specification's | 17.7 points | 20.9 points | 24.2 | 513482 | 5.78 ms |
| ss_hot | specification's | 13.2 points | 4.9 points | 18.5 | 513482 | 5.34 ms |
| ff_hot | specification's | 10.3 points | 2.5 points | 27.6 | 513482 | 5.92 ms |

The search loses far more than the 5 points that `search_loss` allows, and the row is listed
with three recorded attempts (design failure notes). The logic works as specified, since the
reference agrees with every decision, but the 30th percentile over the peak is largest at
codes 5 to 10, where the eye height over the peak is largest at codes 0 and 1 of the same
reach. One full search takes about 9 s of Icarus at the product's counts.

## Open items

`signoff/pending` lists, a row each, what is not met and what is not built yet, and CI prints
it. One row of the project is unmet, `hd3_lf` at codes 0 and 1, after three recorded attempts.
`search_loss` is unmet after three recorded attempts (see Power-up search). The locked rows
of the search logic's flow (`search_slack_slow`, `search_slack_fast` and `search_route`) stand
there too, since the logic has not been through the stock OpenROAD flow, with `vs_search` for
its place in the macro and `vs_monitor`, whose comparator and threshold DAC are not in the
project yet. The ring's rows in `signoff/vs_ring.toml` are met on its schematic and listed
until it is drawn. The best trim codes, 8, 3, 15 and 15 at tt, ss_cold, ss_hot and ff_hot, leave the window
of 4 to 11 that the trim should keep; no row judges it, and it stands in the list as
`vari_slope_best_code_window` with three recorded attempts. The planted power-down fault is
not caught and stands there as `vari_slope:faults:pd_pulldown` (see Reach and power-down
modes). The design failures met so far are
in `doc/failures.rst`, the design review findings with their fixes in `doc/design_review.rst`,
and the crossing runs in `doc/crossings.rst`.

Five planted faults are built in CI, and four of them are caught. The search logic's
cross-multiplication with its two products exchanged (`tests/faults/search_operands.patch`)
keeps the worst setting of each sweep and fails `search_bench`. The Z CMFB's sense and reference inputs
exchanged in the schematic and the layout script (`tests/faults/z_cmfb_polarity.patch`) fails
`cmfb_pm_z`. Every ladder capacitor drawn at half its value by a wrong cmim density in the
generator (`tests/faults/ladder_scale.patch`, rebuilt with `make ladder layout model`) moves
the fitted C_F from 85.0 to 61.1 nS s^0.5 and the shelf zero from 1.94 to 3.62 MHz at tt
(in the CI run above), and fails `zero_tt`. A substrate ring pulled 18 um outwards
(`tests/faults/substrate_ties.patch`) fails `layout_rules` with 16 violations. The shape rows cannot see the
ladder fault, since a shelf moved along the frequency axis keeps its slope (see the design
failure notes). The power-down pull-down on `outn` left out of the schematic and the layout
(`tests/faults/pd_pulldown.patch`) leaves `pd_current` unchanged and is listed as not caught.

## Using it

The project needs ngspice, OpenVAF, KLayout, Magic and netgen, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3.11 with numpy and klayout (and matplotlib for the plot), and `signoff`, the
sign-off command installed on the build machine. `signoff` judges every row of each
configuration in `signoff/` at every corner, and only its verdict SIGNOFF PASS is a
sign-off. Today `signoff/vs_core.toml`, `vs_input.toml`, `vs_buffer.toml`, `vs_bias.toml` and
`vari_slope_macro.toml` end in SIGNOFF PASS and `signoff/vari_slope.toml` in SIGNOFF OPEN,
because `hd3_lf` at codes 0 and 1 and `search_loss` are still open, the search logic's flow is
not built and the planted power-down fault is not caught. `signoff/vs_ring.toml` and
`vs_monitor.toml` end in SIGNOFF OPEN until the monitor is drawn, and `vs_monitor.toml` also
misses its swap-settling row at ss_cold and ss_hot. `make lint` runs Verilator's lint and a
synthesis of the search logic, and `make check` calls it first.

The main job generates the ladder, simulates the equalizer at typical over all 16 codes,
prints its shape error, boost and best code, and writes the gain plot:

    make main

The layout scripts write `build/layout/vs_input.gds`, `vs_core.gds`, `vs_buffer.gds`,
`vs_bias.gds` and the macro `vari_slope.gds`, which are never committed, and the picture
above. After a layout change, `make wires` rewrites the routes file from the new extractions
(`LAYOUT` names the commit in its header), outside CI:

    make layout
    make picture
    make wires LAYOUT="commit <hash>"

The test command builds the ladder, the layout and the models, runs the unit tests, then `signoff run`
whole on each configuration in `signoff/`, and prints `signoff/pending`:

    make check

`.ci/run` installs what it needs and runs `make check`. In a clean clone with an empty HOME,
at commit 6f2979e on 8 cores, `make check` took 1303 s of wall time after the installs, of
which the spec rows of `signoff/vari_slope.toml` took 1024 s and its planted faults 130 s.
The run at commit 7722017, with the search benches and the ring added, took 2675 s, over the
30 minutes that CI aims at, with its spec rows at 1739 s and its faults at 173 s. A simulation
of the comparator and DAC ran on the same machine during most of it, so that figure is high,
and the search benches in Icarus (about 9 s a search) carry most of the rest. The
drawn macro costs little: in that run its configuration took 14 s for DRC, 6 s for LVS, 6 s
for the extraction and 72 s for its rows on the extraction.

The reach and power-down pins are static. Tie `reach0` and `reach1` to vss for the
specification's shelf, or to vdd for a shorter trace (see Reach and power-down modes), and set
the trim again at the new reach, since the best code moves with it. Drive `pd` to vdd and
switch `ibias` off to power down, and allow the wake time before the first data. A bench
selects the reach with `.param reach=N` before it includes `benches/fixture.spice`, and rows
take it from `at = { reach = [...] }`.

`make hd3_300m` runs the bench of the largest input at 300 MHz once at every reach (see
Results). `make check` does not call it.

`make crossings` runs the short benches at six corners that cross the locked ones and
writes the table in `doc/crossings_table.rst`. It took 10 minutes on 8 cores and is not part
of CI.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file; `cells/vari_slope_macro.spice` is the schematic that the drawn macro is matched to, and `cells/wires/vari_slope_wires.spice` holds the routes between the blocks, written by `make wires` |
| `layout/` | the layout scripts of the four blocks and of the macro with their shared drawing primitives (`draw.py`), the picture script, the own rule script and the Z balance script |
| `benches/` | the ngspice testbenches, one a row group, with the shared fixtures and the crossing corners, and the Icarus testbenches of the search logic |
| `model/` | the Verilog-A model of the equalizer and the trace model |
| `rtl/` | the power-up search logic `vs_search` in SystemVerilog |
| `varislope/` | ladder generator, measurements, trim search, model fit, eye bench, output-node probe, route-load writer, crossing table, datasheet generator and plots, the monitor's and ring's measurements, the search logic's reference and Icarus runner, and the search benches on the model |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `doc/` | datasheet with its generated table and plots, design review table, design failure notes, crossings, the gain plot and the layout picture |

The ladder generator is `varislope/ladder.py`, run as
`python3 -m varislope.ladder --out cells/vs_ladder.spice`. It synthesizes the CFE of s^-0.5
from the Rani thesis (Development of CM Circuits for Analog Signal Processing and Signal
Generation, section 2.3.2) in Foster form, scales it to the Z node and quantizes it to equal
cmim units of 1.8 pF. It chains the sections symmetric about the ladder's middle and prints
the share of the differential current that the estimated bottom plates return to ground.
