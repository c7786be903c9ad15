# vari-slope

vari-slope is a half-order continuous-time linear equalizer for the receive front end of a
1 Gb/s serial link, in IHP SG13G2 at 1.2 V. Its gain follows the shelf

    H(s) = (1 + (s/wz)^0.5) / (1 + (s/wp)^0.5),   fz = 2.5 MHz, fp = 250 MHz

which rises 10 dB per decade, so it can undo a trace whose loss climbs at the same rate. The
shelf comes from a fractional-order inductor at the output node. A fully differential VDTA
in a gyrator loop is loaded at its Z node by a 7th-order CFE ladder of rppd and cap_cmim
whose admittance follows s^0.5, and the gyrator turns that into an impedance rising as s^0.5
in parallel with R_L. A 4-bit trim sets the VDTA current. At tt it moves the boost from 1 to
100 MHz from 9.3 dB at code 0 to 10.3 dB at code 15, against 10.2 dB for the ideal shelf
(`make main`).

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv_nmos, sg13_lv_pmos,
rppd, rhigh and cap_cmim. The ladder is written by a generator in the Python package
`varislope`. No block is drawn yet, so every figure below comes from the schematic with
junction areas and estimated wire loads, which include the ladder's cmim bottom plates.

## Block diagram

```
              +-----------+   op,on   +-----------------------------+   +-----------+
 inp  ------->| vs_input  |---------->| vs_core                     |-->| vs_buffer |--> outp
 inn  ------->| 50 ohm,   |           |  vs_vdta: gmF -> Z -> gmS   |   | followers |--> outn
              | AC couple,|           |  vs_ladder across zp, zn    |   +-----------+
              | input pair|           |  two vs_cmfb, R_L and R_z   |
              +-----------+           +-----------------------------+
                    ^  vgin, nbias          ^  nbias, nvdta, vrefo, vrefz
                    |                       |
 ibias, trim0..3 -->+------- vs_bias -------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | line input, 100 ohm differential termination, AC coupled |
| `outp`, `outn` | out | equalized output for the slicer, common mode about 0.33 V, 50 fF load each |
| `ibias` | in | 50 uA sourced from vdd |
| `trim0` to `trim3` | in | static trim code, 0 or vdd, `trim3` the most significant; code 8 is nominal |
| `vdd`, `vss` | supply | 1.2 V, 1.14 to 1.26 V |

`vs_core` also brings out its loop-break ports, joined in `vari_slope` and opened by the
stability benches: `zgp zgn` (the gmS gates, for the gyrator loop) and `cmoa cmza` (the CMFB
amplifier outputs, for the two common-mode loops).

## Results

The figures are the worst over the corners and codes that each row runs, from the whole
circuit as transistors, in the CI run at commit 97b70d7, whose cells are those of this tree
(`signoff run signoff/vari_slope.toml` within `.ci/run`, verdict SIGNOFF OPEN). The corners are tt (1.2 V,
27 C), ss_cold (1.14 V, 0 C, worst-case passives) and ff_hot (1.26 V, 85 C, best-case
passives). Source is the schematic for every row.

| Row | Limit | Figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| shape_tt, 1 to 100 MHz, code 8 | at most 1.5 dB | 0.127 dB | tt | schematic | CI 97b70d7 | met |
| shape, at the best code | at most 1.5 dB | 0.189 dB | ff_hot | schematic | CI 97b70d7 | met |
| shape_200m, 1 to 200 MHz, stretch | at most 1.0 dB | 1.027 dB | ss_cold | schematic | CI 97b70d7 | missed, listed |
| noise at 10 MHz, pins | at most 12 nV/rtHz | 6.78 nV/rtHz | ff_hot | schematic | CI 97b70d7 | met |
| hd3, 200 mVppd, code 15 | at most -36 dBc | -38.7 dBc | ff_hot | schematic | CI 97b70d7 | met |
| cmfb_pm_out, codes 0 and 15 | at least 55 deg | 68.8 deg | ss_cold | schematic | CI 97b70d7 | met |
| cmfb_pm_z, codes 0 and 15 | at least 55 deg | 60.9 deg | ss_cold | schematic | CI 97b70d7 | met |
| dm_loop_pm, codes 0 and 15 | at least 55 deg | 118.6 deg | tt | schematic | CI 97b70d7 | met |
| startup, codes 0 and 15 | at most 30 us | 13.8 us | ss_cold | schematic | CI 97b70d7 | met |
| offset, sigma of 30 samples | at most 4 mV | 2.69 mV | tt | schematic | CI 97b70d7 | met |
| power, code 15 | at most 8 mW | 7.66 mW | tt | schematic | CI 97b70d7 | met |
| model_boost | at most 0.5 dB | none | | model | none | not built, listed |
| eye, stretch | at least 50% | none | | model | none | not built, listed |
| cm_hold (project row) | at most 10 mV | 9.29 mV | ff_hot | schematic | CI 97b70d7 | met |
| cm_hold_mismatch (project row) | at most 10 mV | 19.6 mV | tt | schematic | CI 97b70d7 | missed, listed |

In that run the best trim codes are 7 at tt, 6 at ss_cold and 8 at ff_hot. The noise row is referred to
the pins V(inp,inn), and the same noise referred to the source EMF is printed beside it
(`in_emf_nv`, 14.2 nV/rtHz at ff_hot). The kit's rppd and rhigh do make thermal noise in
.noise (`tests/test_resistor_noise.py` compares each with 4kTR), so no noise source is added
for them. The gain at typical against the ideal shelf:

![Gain at tt against the ideal shelf](doc/gain_tt.png)

The plot is written by `make main` from the typical shape search.

## Open items

`signoff/pending` lists, a row each, what is not met or not built yet, and CI prints it:
the Verilog-A model with its model and eye benches, the drawn core with its configuration
of kind analog and its own rule scripts, the three planted faults, the project row on common
modes under mismatch, and the stretch row `shape_200m`. The design failures met so far are
in `doc/failures.rst`, and the design review findings with their fixes in
`doc/design_review.rst`.

## Using it

The project needs ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with numpy
(and matplotlib for the plot), and `signoff`, the sign-off command installed on the build
machine. `signoff` judges every row of `signoff/vari_slope.toml` at every corner, and only
its verdict SIGNOFF PASS is a sign-off. Today it ends in SIGNOFF OPEN, because the items
above are still open.

The main job generates the ladder, simulates the equalizer at typical over all 16 codes,
prints its shape error, boost and best code, and writes the gain plot:

    make main

The test command builds the ladder from its generator, runs the unit tests, then
`signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`:

    make check

`.ci/run` installs what it needs and runs `make check`. In a clean clone with an empty HOME, at commit
97b70d7, `make check` took 38 s of wall time after the installs, of which `signoff run` took
about 31 s.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file; `cells/wires/` holds the estimated wire loads that a drawn block drops |
| `benches/` | the ngspice testbenches, one a row group, with the shared fixture |
| `varislope/` | ladder generator, measurements, trim search and plot |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them |
| `doc/` | design review table, design failure notes and the plot |

The ladder generator is `varislope/ladder.py`, run as
`python3 -m varislope.ladder --out cells/vs_ladder.spice`. It synthesizes the CFE of s^-0.5
from the Rani thesis (Development of CM Circuits for Analog Signal Processing and Signal
Generation, section 2.3.2) in Foster form, scales it to the Z node and quantizes it to equal
cmim units of 1.8 pF.
