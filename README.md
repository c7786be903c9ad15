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
4-bit trim sets the VDTA current. At tt it moves the boost from 1 to 100 MHz from 9.1 dB at
code 0 to 9.9 dB at code 15, against 10.2 dB for the ideal shelf (`make main`).

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv_nmos, sg13_lv_pmos,
rppd, rhigh and cap_cmim. The ladder is written by a generator in the Python package
`varislope`. The core, `vs_core` (the VDTA, its two CMFB amplifiers, the ladder and the sense
resistors), is drawn by a KLayout script and simulated from its extraction. The input stage,
buffer and bias stay schematics with junction areas and estimated wire loads.

## Block diagram

```
              +-----------+   op,on   +-----------------------------+   +-----------+
 inp  ------->| vs_input  |---------->| vs_core (drawn)             |-->| vs_buffer |--> outp
 inn  ------->| 50 ohm,   |           |  vs_vdta: gmF -> Z -> gmS   |   | followers |--> outn
              | AC couple,|           |  vs_ladder across zp, zn    |   +-----------+
              | peaking   |           |  two vs_cmfb, R_L and R_z   |
              | input pair|           +-----------------------------+
              +-----------+                 ^  nbias, nvdta, vrefo, vrefz
                    ^  vgin, nbias          |
 ibias, trim0..3 -->+------- vs_bias -------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | line input, 100 ohm differential termination, AC coupled |
| `outp`, `outn` | out | equalized output for the slicer, common mode about 0.35 V, 50 fF load each |
| `ibias` | in | 50 uA sourced from vdd |
| `trim0` to `trim3` | in | static trim code, 0 or vdd, `trim3` the most significant; code 8 is nominal |
| `vdd`, `vss` | supply | 1.2 V, 1.14 to 1.26 V |

`vs_core` also brings out its loop-break ports, joined in `vari_slope` and opened by the
stability benches: `zgp zgn` (the gmS gates, for the gyrator loop) and `cmoa cmza` (the CMFB
amplifier outputs, for the two common-mode loops).

## Results

The figures are the worst over the corners and codes that each row runs, from the CI run at
commit 2f22acb in a clean clone (`.ci/run`, which calls `make check`). The corners are tt
(1.2 V, 27 C), ss_cold (1.14 V, 0 C, worst-case passives) and ff_hot (1.26 V, 85 C,
best-case passives). In every row `vs_core` is its extraction (Magic, capacitance only) and
the other blocks are schematics, which signoff prints as "met on the schematic" because not
every block is drawn.

| Row | Limit | Figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| shape_tt, 1 to 100 MHz, code 8 | at most 1.5 dB | 0.214 dB | tt | extracted core | CI 2f22acb | met |
| shape, at the best code | at most 1.5 dB | 0.527 dB | ff_hot | extracted core | CI 2f22acb | met |
| shape_200m, 1 to 200 MHz, stretch | at most 1.0 dB | 0.527 dB | ff_hot | extracted core | CI 2f22acb | met |
| noise at 10 MHz, pins | at most 12 nV/rtHz | 8.39 nV/rtHz | ff_hot | extracted core | CI 2f22acb | met |
| hd3, 200 mVppd, code 15 | at most -36 dBc | -38.0 dBc | ss_cold | extracted core | CI 2f22acb | met |
| cmfb_pm_out, codes 0 and 15 | at least 55 deg | 96.7 deg | ff_hot | extracted core | CI 2f22acb | met |
| cmfb_pm_z, codes 0 and 15 | at least 55 deg | 75.9 deg | ss_cold | extracted core | CI 2f22acb | met |
| dm_loop_pm, codes 0 and 15 | at least 55 deg | 130.4 deg | ss_cold | extracted core | CI 2f22acb | met |
| startup, codes 0 and 15 | at most 30 us | 13.8 us | ss_cold | extracted core | CI 2f22acb | met |
| offset, sigma of 30 samples | at most 4 mV | 2.39 mV | tt | extracted core | CI 2f22acb | met |
| power, code 15 | at most 8 mW | 7.69 mW | tt | extracted core | CI 2f22acb | met |
| model_boost | at most 0.5 dB | 0.046 dB | ss_cold | model against extracted core | CI 2f22acb | met |
| eye, stretch | at least 50% | 87.3% | ff_hot | model | CI 2f22acb | met |
| nyquist_gap (project row) | at most 1.5 dB | 1.11 dB | ff_hot | extracted core | CI 2f22acb | met |
| nyquist_gap_low_supply (project row), ff_hot at 1.14 V | at most 1.5 dB | 1.41 dB | ff_hot | extracted core | CI 2f22acb | met |
| eye_ac (project row) | at least 70% | 91.7% | ff_hot | extracted core | CI 2f22acb | met |
| model_fit (project row), 1 MHz to 1 GHz | at most 1 dB | 0.361 dB | ss_cold | model against extracted core | CI 2f22acb | met |
| zero_tt (project row), fitted shelf zero | 1.875 to 3.125 MHz | 2.12 MHz | tt | block fit on extracted core | CI 2f22acb | met |
| cm_hold (project row) | at most 10 mV | 7.07 mV | ff_hot | extracted core | CI 2f22acb | met |
| cm_hold_mismatch (project row) | at most 10 mV | 17.9 mV | tt | extracted core | CI 2f22acb | missed, listed |
| core_pm_z, vs_core alone | at least 55 deg | 78.9 deg | ff_hot | extracted core | CI 2f22acb | met |
| layout_rules (project row), LU.b and wide-metal spacing | 0 | 0 | all | drawn core | CI 2f22acb | met |

The project row `hd2` (the second harmonic from the waveform of the hd3 row, at most
-55 dBc at code 15) was added after that run. Local `signoff sim` runs on the extracted core
with the symmetric ladder read -75.8, -70.9 and -76.8 dBc at tt, ss_cold and ff_hot. The
fourth locked corner, ss_hot, was not run.

The best trim codes are 9 at tt, 5 at ss_cold and 10 at ff_hot. `nyquist_gap` is the distance
under the shelf at 500 MHz once the flat gain that the shape error removes is taken out, and
`eye_ac` is the PRBS7 eye at 1 Gb/s through the half-order trace and the transistors' own
.ac gain, taken as a periodic linear response, against the channel-free eye. Both are linear
figures from the transistors. The model's transient eye, the specification's figure, reads
95.4%, 100.6% and 87.3% at tt, ss_cold and ff_hot, beside 96.0%, 97.1% and 91.7% for
`eye_ac` in that run, which still took the input as an ideal 100 ohm termination.

`eye_ac` now lets the trace's 100 ohm source drive the circuit's own input impedance. The
shape bench writes v(inp,inn)/v(sp,sn), which is Zin/(Zin + 100), from the same .ac as the pin
gain, and the delivered response is the trace times twice that ratio times the pin gain,
divided by the flat gain of the pin gain. The input reads 100.4, 109.2 and 91.8 ohm at 1 MHz
at tt, ss_cold and ff_hot, and `eye_ac` 96.3%, 101.4% and 87.8%. The eye above 100% at ss_cold
comes from that 109 ohm input, which takes 2 x 109/209 = 1.043 times the share of the source
that 100 ohm would; with an ideal termination the same gain gives 97.1%. The shape bench also
prints `eye_ac15_pct`, the same linear eye for PRBS15 (x^15 + x^14 + 1, 32767 bits) from a .ac
of the best code that starts at 10 Hz, since PRBS7's lowest line (7.9 MHz) hides the input
coupling corner near 69 kHz and the ladder's DC path. It reads 92.7%, 98.7% and 82.1% at tt,
ss_cold and ff_hot. No row reads it yet. These six figures come from
`signoff sim signoff/vari_slope.toml shape --corner C --out DIR`, one corner at a time on the
extracted core, with the code of commit e36ecae; they are not from a CI run. PRBS7 still tries
every delay and sampling phase. PRBS15 takes its bit alignment from the peak of the
cross-correlation of the received wave with the pattern and tries every phase within four bits
either side. The PRBS7 figure with an ideal termination was recomputed before and after that
change from the 96 gain traces of one shape run at each of tt, ss_cold and ff_hot (every code,
both supplies) and did not change.

The noise row is referred to the pins V(inp,inn), and the same noise referred
to the source EMF is printed beside it (`in_emf_nv`, 17.5 nV/rtHz at ff_hot). The kit's rppd
and rhigh make thermal noise in .noise (`tests/test_resistor_noise.py` compares each with
4kTR), so no noise source is added for them.

The largest input at 300 MHz is a datasheet figure that no row reads. With no channel the gain
from the pins is higher at 300 MHz than at 10 MHz, where the `hd3` row drives 200 mVppd (3.26
at 50 mVppd in the run below), so `make hd3_300m` runs the `hd3_300m` bench once on the
extracted core at ss_cold and code 15:
`signoff sim signoff/vari_slope.toml hd3_300m --corner ss_cold --at code=15 --out build/hd3_300m`.
It steps a 300 MHz sine from 50 to 400 mVppd across the pins, each step set from the .ac pin
ratio, and prints the pin swing where HD3 first rises above -36 dBc, interpolated on log
amplitude. With the code of commit e36ecae it reads 147 mVppd (HD3 -38.8 dBc at 125 mVppd,
-35.7 at 150 and -30.8 at 200). Each step runs 100 ns and measures the last 12 periods; a
trial run of 200 ns at 200 mVppd read 0.04 dB lower. The run takes about 8.5 minutes on one
thread.

The datasheet, `doc/datasheet.rst`, gives the same table with the gain, shape, noise, model and
eye plots of that run.

The gain at typical against the ideal shelf, written by `make main` from the typical shape
search on the extracted core:

![Gain at tt against the ideal shelf](doc/gain_tt.png)

## The drawn core

`layout/vs_core.py` draws `vs_core` on the kit's SG13_dev PCells in 218 250 um2 (the LVS
figure of the CI run). The ladder's 84 cmim units sit in a 9 by 14 array with a ring of
dummies, over one rppd array of the ladder and sense resistors. gmF, gmS and both CMFB input
quads are common-centroid rows with dummies, the PMOS load pairs are interdigitated, and the
NMOS groups sit in substrate-tie rings. `signoff run signoff/vs_core.toml` passes the kit's DRC
and LVS, simulates the core's Z-loop margin on the extraction, and counts LU.b and the
wide-metal spacing rules with `layout/rules.py`. Its verdict in the CI run was SIGNOFF PASS.
The extraction puts 52 fF of wiring on each output node and 1.4 fF between them.

The ladder's sections are chained with the largest in the middle and the others placed
alternately towards zp and zn in falling size, and the bottom plates alternate from section to
section, so neither Z node carries a bottom plate. As first drawn, in order of size from zp
with each section's bottom plates on its zp side, the bottom plates turned part of the
differential signal into common mode, and the second harmonic on the extracted core read
-47.7 dBc at ss_cold, code 15. zn still carries the top plate of the last section, and an 11 by 11 um
Metal4 plate on zp under the lower left dummy matches what that plate couples to its
neighbours. `python3 layout/balance.py build/extracted/vs_core.spice` sums every extracted
capacitor on each Z node and reads 155.0 fF on both.

![vs_core layout](doc/vs_core_layout.png)

## Model and eye

`model/vari_slope.va` is a Verilog-A model of the whole equalizer, compiled by OpenVAF
(`make model`). It holds the input high-pass and termination, Gm1 with the input stage's
peaking zero and pole, the output node with R_L, C_out and a share of C_out behind its own
resistance, the two transconductors gmF and gmS, the Z node with G_z and C_z, the CFE ladder
from ddt() on internal nodes with the generator's element values, and the followers' gain and
pole. `varislope/fit.py` fits its parameters at each corner from simulations of the blocks
alone on the extracted core, at the corner's best trim code. The whole circuit's gain is
compared only up to 30 MHz, as a check, so the boost at 100 MHz and the response above are
predictions. The `model` bench prints `boost_err_db` (the row `model_boost`), `fit_err_db`
(the project row `model_fit`, from 1 MHz to 1 GHz) and the fitted shelf zero `fz_mhz` (the
project row `zero_tt`).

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

## Open items

`signoff/pending` lists, a row each, what is not met, and CI prints it. One row is open: the
project row on the Z common mode under mismatch, which five recorded attempts have not
brought under 10 mV. The design failures met so far are in `doc/failures.rst`, the design
review findings with their fixes in `doc/design_review.rst`, and the crossing runs in
`doc/crossings.rst`.

Three planted faults are built and caught in CI. The Z CMFB's sense and reference inputs
exchanged in the schematic and the layout script (`tests/faults/z_cmfb_polarity.patch`) fails
`cmfb_pm_z`. Every ladder capacitor drawn at half its value by a wrong cmim density in the
generator (`tests/faults/ladder_scale.patch`, rebuilt with `make ladder layout model`) moves
the fitted C_F from 85.7 to 61.4 nS s^0.5 and the shelf zero from 2.12 to 3.87 MHz at tt,
and fails `zero_tt`. A substrate ring pulled 18 um outwards
(`tests/faults/substrate_ties.patch`) fails `layout_rules`. The shape rows cannot see the
ladder fault, since a shelf moved along the frequency axis keeps its slope (see the design
failure notes).

## Using it

The project needs ngspice, OpenVAF, KLayout, Magic and netgen, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3.11 with numpy and klayout (and matplotlib for the plot), and `signoff`, the
sign-off command installed on the build machine. `signoff` judges every row of each
configuration in `signoff/` at every corner, and only its verdict SIGNOFF PASS is a
sign-off. Today `signoff/vs_core.toml` ends in SIGNOFF PASS and `signoff/vari_slope.toml` in
SIGNOFF OPEN, because the Z common mode under mismatch is still open.

The main job generates the ladder, simulates the equalizer at typical over all 16 codes,
prints its shape error, boost and best code, and writes the gain plot:

    make main

The layout script writes `build/layout/vs_core.gds`, which is never committed, and the
picture above:

    make layout
    make picture

The test command builds the ladder, the layout and the models, runs the unit tests, then `signoff run`
whole on each configuration in `signoff/`, and prints `signoff/pending`:

    make check

`.ci/run` installs what it needs and runs `make check`. In a clean clone with an empty HOME,
at commit 0146837 on 8 cores, `make check` took 309 s of wall time after the installs.

`make hd3_300m` runs the bench of the largest input at 300 MHz once (see Results). `make check`
does not call it.

`make crossings` runs the short benches at four corners that cross the locked ones and
writes the table in `doc/crossings_table.rst`. It is not part of CI.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file; `cells/wires/` holds the estimated wire loads of the blocks that stay schematic |
| `layout/` | the layout script of `vs_core`, its picture script, the own rule script and the Z balance script |
| `benches/` | the ngspice testbenches, one a row group, with the shared fixtures and the crossing corners |
| `model/` | the Verilog-A model of the equalizer and the trace model |
| `varislope/` | ladder generator, measurements, trim search, model fit, eye bench, crossing table, datasheet generator and plots |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `doc/` | datasheet with its generated table and plots, design review table, design failure notes, crossings, the gain plot and the layout picture |

The ladder generator is `varislope/ladder.py`, run as
`python3 -m varislope.ladder --out cells/vs_ladder.spice`. It synthesizes the CFE of s^-0.5
from the Rani thesis (Development of CM Circuits for Analog Signal Processing and Signal
Generation, section 2.3.2) in Foster form, scales it to the Z node and quantizes it to equal
cmim units of 1.8 pF. It chains the sections symmetric about the ladder's middle and prints
the share of the differential current that the estimated bottom plates return to ground.
