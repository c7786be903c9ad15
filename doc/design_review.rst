Design review
=============

The findings R1 to R11 come from the design review of the plan, which worked concrete cases
through it by reading and hand calculation before any circuit was built. S1 comes from a
second reading of the plan against the specification, and was then simulated. Each row names
the case that fails, how serious it is, what we changed, and the run or test that now covers
it. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise at ff_hot and the best code, 10 MHz. The first budget missed the followers,
       their sinks, the gate-bias rhigh and the split tails, and was taken at 27 C and
       referred to the source EMF, so it came out at 12 to 14 nV/rtHz.
     - serious
     - Every stage is budgeted at the worst corner. The figure is referred to the pins
       V(inp,inn) like the HD3 stimulus and the offset, and the EMF-referred figure is
       printed beside it. The followers have rppd sinks and large devices, and the Z loads
       have low gm.
     - ``noise`` bench (``in_nv``, ``in_emf_nv``) at every corner
   * - R2
     - Offset sigma at tt over 30 samples. Dividing by the gain from the EMF at 1 MHz
       overstated it, gmF's share refers to the gates at 1.36 times, and the followers
       were missing, about 5 mV in all.
     - serious
     - Offset is the DC difference at the buffer outputs from .op over the gain from the
       input pair's gates at 1 kHz, both in one run. gmF and the followers are sized for
       matching.
     - ``offset`` row, 30 fixed-seed samples
   * - R3
     - HD3 at ss_cold and code 15. gmS carries 90% of the low-frequency signal current
       outside any loop and sees about 115 mV per side on Z, giving -31 to -35 dBc.
     - serious
     - gmS is degenerated (gm R about 0.5) at 1.5 times the current. The stimulus is
       200 mVppd across the pins, set from the pin gain in the bench.
     - ``hd3`` row at every corner
   * - R4
     - Start-up with a CMFB control latched at a rail. Comparing each common mode with its
       own final value lets a latched node read as settled.
     - serious
     - Settling is judged against vrefo, vrefz and vgin and against the operating point of
       the supply current, the bias lines and the input tails, from a zero start and from
       the CMFB controls at vdd.
     - ``startup`` row, and the planted fault ``z_cmfb_polarity``, which fails ``cmfb_pm_z``
   * - R5
     - Sign-off of a drawn core. A configuration of kind models runs no DRC, LVS or
       extraction, so a broken layout would pass.
     - serious
     - Once drawn, vs_core gets its layout key in the models configuration and a second
       configuration of kind analog checks DRC, LVS and extraction.
     - ``signoff/vs_core.toml`` (DRC, LVS, extraction and ``core_pm_z``), and every row of
       ``signoff/vari_slope.toml`` on the core's extraction
   * - R6
     - Model boost at 100 MHz with 0.5 to 0.8 pF on each output node. A pole placed after
       the shelf has the wrong sign and misses the transistors by 0.55 to 1.04 dB.
     - serious
     - The Verilog-A model places C_out and C_z at their own nodes, with the share of
       C_out that acts through a series resistance on a branch of its own.
     - ``model_boost`` row at every corner against the extracted core
   * - R7
     - shape_tt at code 8. Counting the ladder's DC path in G_z moves the best code to
       about 5 and costs 0.28 dB at code 8.
     - moderate
     - G_z counts the sense resistors and gds only, and the ladder tool sizes C_F from it.
     - ``shape_tt`` row; best code printed by ``shape``
   * - R8
     - Z-node CMFB at code 15. The node has no resistive load and carries the ladder's
       bottom plates, and a schematic hides them because the cmim model has none, so the
       margin was about 5 degrees.
     - moderate
     - The CMFB controls a small share of the load, its amplifier has low gm, it is
       compensated at cmz and never across Z, and the ladder tool writes its bottom-plate
       estimates into the wire loads.
     - ``cmfb_pm_z`` row at codes 0 and 15
   * - R9
     - CI time. Small cmim units and transient offset samples put one run at 35 to
       45 minutes.
     - moderate
     - Units of about 1.8 pF, offset from .op and .ac, and faults aimed at short benches.
     - CI wall time in the README
   * - R10
     - A phase-margin bench on a loop of reversed sign can sit on the balanced point and
       print a plausible margin.
     - moderate
     - The margin takes the sign of the low-frequency return ratio into account and is
       negative for positive feedback.
     - ``tests/test_measure.py`` reversed-loop cases
   * - R11
     - The top level as first written. The buffer had no vdd, and the bench sank the bias
       current out of an NMOS diode.
     - minor
     - vs_buffer has vdd and vss, and the testbench sources 50 uA from vdd into ibias, so
       it is counted in the supply power.
     - ``power`` row
   * - S1
     - Output CMFB range at code 15. The fixed PMOS load on the output pair cannot follow
       the input pair and gmS currents together, so its CMFB runs out of range when the
       trim raises the gmS current. A fixed load held constant instead overdrives Z at
       code 0.
     - serious
     - vs_vdta takes nbias. The fixed output load is biased from a replica of two input-pair
       units and one gmS unit, in the ratio of the currents it carries. The fixed Z load and
       the cmz sink come from nvdta units held within 45 mV of the gmF tails' drain voltage
       by a cascode on the output common mode. Each CMFB trims only its own share of about 20%. At tt
       the common modes are within 5.0 mV of vrefo and vrefz at codes 0 and 15, and within
       9.3 mV at every corner. With mismatch the output common mode held within 3.5 mV and
       the Z common mode strayed by up to 19.6 mV. Later repairs met ``cm_hold_mismatch``
       at tt, and the fourth round (F2) took it to ss_hot as well, where it is met.
     - ``cm_hold`` and ``cm_hold_mismatch`` rows of the project configuration, codes 0 and
       15, 10 fixed-seed samples

Second round: bandwidth of the first cut
----------------------------------------

The first cut was read as netlists and waveforms, and its high-frequency response was then
reviewed by one reviewer who had no part in it. B findings come from the reading and H
findings from the review. The figures after a fix are from the schematic unless the row says
extracted, and the README names the run behind each final figure.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - 500 MHz, every corner, best code. The output pole sat near 270 MHz, the gain was
       8 dB under the shelf at the link's Nyquist frequency, and the linear PRBS7 eye
       through the trace opened to 39% at tt.
     - serious
     - Followers, gmF, gmS and the output loads shrunk, the sense resistors R_L lowered to
       2.2 kohm a side, and a 6.3 pF cap_cmim across a 150 ohm input degeneration, with no
       extra current. The steps are in the design failure notes.
     - project rows ``nyquist_gap`` (at most 1.5 dB) and ``eye_ac`` (at least 70%) at every
       corner; stretch rows ``shape_200m`` and ``eye``
   * - B2
     - Start-up with the CMFB controls at the rail. An ``.ic`` of 1.14 V on cmo and cmz
       while vdd starts at 0 drew a 200 mA spike, which no chip sees.
     - moderate
     - Bench PMOS switches hold cmo and cmz at vdd through the supply ramp and release them
       at 2 us. The supply current now peaks at its operating value.
     - ``startup`` row
   * - B3
     - Output resistance at high frequency. The top of the shelf followed the devices' gds
       and left HD3 2.7 dB of margin at ff_hot.
     - moderate
     - The sense resistors now carry 449 uS of the output node's 1.71 mS, and the larger
       input degeneration linearizes the input pair. HD3 is -38.0 dBc at worst (ss_cold),
       2.0 dB from the limit on the extracted core, after the output CMFB loads were cut
       for the fast low-supply crossing, which is less than the first cut's 2.7 dB.
     - ``hd3`` row at every corner
   * - B4
     - Wire loads. srz and scz had none, and the outp to outn coupling was missing.
     - minor
     - Estimates were added for srz, scz, dz and a 5 fF outp to outn coupling and used until
       the core was drawn. The extraction has replaced them and gives 52 fF of wiring on each
       output and 1.4 fF between them.
     - rows on the extracted core
   * - B5
     - ``cm_hold_mismatch`` missed 10 mV after four recorded attempts.
     - minor
     - No limit moved. The repair changed the Z loop (see H2 and the failure notes), and the
       row is still printed and listed with its best figure.
     - ``cm_hold_mismatch`` row
   * - H1
     - The repair at tt. A capacitor across 75 ohm of degeneration lifts the output pole by
       at most 1.5 times, too little on its own.
     - serious
     - The degeneration is 150 ohm, so the peaking pole sits about twice the zero, and the
       output node was cut from 1.14 to 0.57 pF a side by a probe that splits its
       admittance by device at 500 MHz.
     - ``nyquist_gap``, ``eye_ac``
   * - H2
     - Trim range after the cut. Less C_out lowers the 100 MHz gain and pushed the best code
       to the end of the range.
     - moderate
     - R_L, gmS and the peaking capacitor were re-centred together, which gave best codes
       of 9, 5 and 10 at tt, ss_cold and ff_hot on the extracted core at the time. After the
       Z stack repairs (D1, F1) they are 8, 3, 15 and 15 at tt, ss_cold, ss_hot and ff_hot,
       so the trim has no range left above at the hot corners (design failure notes, "Best
       trim code at the end of the range").
     - ``shape`` prints the best code
   * - H3
     - Model eye. A model without the input stage's zero and pole passes the 100 MHz boost
       row and misses the eye.
     - moderate
     - The model carries the input stage's zero and pole, fitted from the input stage
       alone, and the followers' pole. The project row ``model_fit`` holds the model within
       1 dB of the transistors from 1 MHz to 1 GHz.
     - ``model_fit`` at every corner, and the ``eye`` bench on the fitted model
   * - H4
     - Offset after the cut. Smaller followers and gmF raise their shares.
     - moderate
     - Every nvdta mirror moved to an 8u x 1u unit, which took the largest share (the gmF
       tails) from 2.4 to about 1.2 mV. The sigma is 3.04 mV over 100 samples and 2.92 mV
       in the 30-sample row on the schematic, and 2.39 mV in that row on the extracted core with
       20 um2 followers (CI run at 9f40875).
     - ``offset`` row
   * - H5
     - Extraction. The cancelling zero sits in vs_input, which stays schematic, while most
       of the pole's capacitance is in the drawn core.
     - moderate
     - The peaking capacitor was swept from 60 to 70 um on the extracted core and kept at 65 um,
       the only size that held the best code between 4 and 11 at the three corners of the
       time. The fourth corner, ss_hot, and the later repairs put the best code at 15 at the
       hot corners (H2). The crossing of fast transistors with 1.14 V is held by its own row.
     - ``nyquist_gap``, ``nyquist_gap_low_supply`` and ``eye_ac`` on the extracted core
   * - H6
     - Rerun items. The output CM loop's compensation and the output loads' headroom at
       ss_cold after the cut.
     - minor
     - The output CM loop keeps at least 96.7 degrees on the extracted core. At ss_cold and code 15 the output
       loads keep 130 mV above VDsat, but the gmF and gmS tails sit at their VDsat,
       against 41 to 48 mV in the first cut. A lower-VDsat unit restored the margin and let
       the two common-mode loops latch at start-up, so the margin stays as it is.
     - ``startup`` and ``hd3`` at ss_cold code 15; design failure notes

Third round: the drawn core over the whole range, and the plan beyond the specification
-------------------------------------------------------------------------------------

The drawn core was read at corners beyond the first three, slow and typical transistors at
85 C on 1.14 V among them, and a transient PRBS7 eye was run on the transistors apart from the
project's benches. D findings come from that reading. The plan for drawing every block and for
the reach and power-down modes was then reviewed by one reviewer who had no part in it, and C
findings come from that review. Every C row is now covered by the drawn macro and the reach
and power-down modes, and names the rows that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ss, 85 C, 1.14 V, code 15. The Z stack needed 1.145 V, the gmS tails sat 52 mV under
       VDsat, the Z loop read -62.3 degrees, ``cm_hold`` 11.6 mV and start-up never settled.
     - serious
     - The corner is locked as ss_hot. An nvdta unit of 24u x 1u, gmF on 3 of its former 7
       units, Z loads of 360u x 1u with a wider CMFB share, vrefz at 0.73 vdd and a Z
       amplifier of its own, vs_cmfbz. A vrefz from a replica of the stack was weighed and
       rejected because it starves gmF at ff_hot (design failure notes).
     - every row at ss_hot; ``z_headroom`` (50 mV at code 15, every corner); ``startup`` from
       both rails; the crossings at 85 C on 1.14 V
   * - D2
     - ``eye_ac`` at ss_cold and ff_hot assumed an ideal 100 ohm termination, while the input
       is 109 and 92 ohm there, so it read 4 points off the transient eye.
     - moderate
     - The trace's 50 ohm a side drives the circuit's own input impedance from the same .ac
       run.
     - ``eye_ac``; a test of a 200 ohm termination in ``tests/test_measure.py``
   * - D3
     - PRBS7's lowest line (7.9 MHz) hides the input coupling corner and the ladder's DC path.
     - moderate
     - The shape bench also prints the PRBS15 linear eye from a .ac of the best code that
       starts at 10 Hz.
     - project row ``eye_ac15`` (70%, every corner)
   * - D4
     - 200 mVppd at 300 MHz with no channel, ss_cold code 15, reads -30.8 dBc.
     - moderate
     - The datasheet gives the largest input at 300 MHz for -36 dBc.
     - ``make hd3_300m`` (``benches/datasheet.toml``); reach rows later
   * - D5
     - The ladder's units all faced one way, so the extraction gave zp 132 fF and zn 155 fF
       and HD2 was -47.7 dBc.
     - minor
     - The ladder's sections are chained with the largest in the middle and their bottom
       plates alternate, and the Z routes are balanced.
     - project row ``hd2`` (-55 dBc at code 15, every corner); ``layout/balance.py`` on the
       extraction
   * - D6
     - ss_cold code 0 at 300 kHz to 1 MHz: HD3 -31.8 to -33.5 dBc.
     - minor
     - At 1 MHz the loop drives gmS's current to about two thirds of its bias at code 0, which
       headroom cannot mend. Three attempts are recorded, and the row is listed.
     - project row ``hd3_lf`` (1 MHz, codes 0 and 15), unmet at code 0; codes 0 and 1 miss
       at ss_cold (README)
   * - D7
     - The trim moves the boost from 1 to 100 MHz by only 1.2 to 1.4 dB over sixteen codes
       (1.18 dB at tt and 1.42 dB at ss_hot from the gain files of the run named in the
       README; the 0.8 dB first given here was a misread), so it does not set the shelf's
       height.
     - moderate
     - The README and the datasheet say what the trim moves. The pins ``reach0`` and
       ``reach1`` move the shelf's corner and rise together (20, 17, 14 and 12.7 dB).
     - reading; ``shape_reach``, ``nyquist_gap`` at every reach, ``eye_reach``
   * - D8
     - The eye above 100% at ss_cold was put down to gain over the shelf, and the output
       common mode was given as about 0.35 V.
     - minor
     - The README and datasheet put the eye down to the 109 ohm input and give the output
       common mode as its range over the corners.
     - reading
   * - C1
     - ``nyquist_gap`` at reaches 2 and 3, ff_hot on 1.14 V: 1.59 and 1.77 dB by a one-node
       model calibrated to reach 0.
     - serious
     - Reach 0 was brought to 1.2 dB or less on the macro's extraction before the reaches
       were added, with no extra current, and the reach-3 rise is 12.7 dB (binary segments).
       On the extracted blocks at ff_hot on 1.14 V the gap falls as the reach rises (0.48,
       0.25, -0.01 and -0.15 dB at reaches 0 to 3), because the peaking capacitor's zero
       holds the top of the shelf while the reach moves its corner. At ss_cold it reads
       0.72, 0.92, 0.84 and 0.68 dB, since the best code there moves down with the reach
       (the CI run at commit 6f2979e).
     - ``nyquist_gap`` and ``nyquist_gap_low_supply`` at reaches 0 to 3 in
       ``signoff/vari_slope.toml``, and at reach 0 on the macro's own extraction
   * - C2
     - The macro's routes sit on the output node, where the shape row cannot see them.
     - serious
     - ``nyquist_gap``, ``nyquist_gap_low_supply`` and ``eye_ac`` run on the macro's own
       extraction, and ``cells/wires/vari_slope_wires.spice``, the top level's route file, is
       written from it by ``python3 -m varislope.wires`` (``make wires``) and names its run.
     - rows of ``signoff/vari_slope_macro.toml`` and every row of ``signoff/vari_slope.toml``,
       in the CI run named in the README
   * - C3
     - Reach 3 with the HD3 stimulus at 1.14 V and 0 C swings the output by +-121 mV a side.
     - serious
     - HD3 and the output node's swing are rows at every reach. Both hold with margin, because
       the gain at 10 MHz rises less than the estimate, so the input degeneration is not
       switched. A short trace delivers more than 200 mVppd, so the largest input at 300 MHz
       is printed at every reach for the datasheet.
     - ``hd3_reach``, ``swing_reach``; ``make hd3_300m`` at every reach
   * - C4
     - A reach switch under 5% of its segment hangs about 0.2 pF on each Z node.
     - moderate
     - The switch's nominal on-resistance is counted in its segment, 11 to 12% at tt, and the
       switches sit at the zmid end. The spread of the switch over the corners beyond that of
       the rppd is turned into a shelf error at each reach by a bench of its own.
     - ``reach_switch``, ``shape_reach``, ``cmfb_pm_z_reach`` at reach 3, extraction of the core
   * - C5
     - Two pins cannot select four arbitrary values, and PMOS switches are on at a low gate.
     - moderate
     - Binary segments, each switched through an inverter in the core, so a pin at vss leaves
       its segment off.
     - LVS of the core; ``shape_reach``; ``mode_settle``

Fourth round: the headroom repair at low frequency and under mismatch, and the eye monitor
------------------------------------------------------------------------------------------

The landed headroom repair was read at the frequencies, corners and mismatch that its rows
claim to cover, and a transient PRBS7 eye was run again on the transistors, within 0.3 points
of the model's eye. F findings come from that reading. The plan for the eye monitor and the
power-up search was then reviewed by one reviewer who had no part in it, and E findings come
from that review. The E rows are covered by the monitor and search work that follows, and
until then they name the planned fix and the bench that will cover it. The figures after each
F fix are in the README's results table, from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``z_headroom`` read the Z stack at 10 MHz only, while Z swings further at low
       frequency. At code 15 and ss_hot the Z loads kept 38.3 mV at 1 MHz and 35.1 mV at
       300 kHz, and 33.1 mV at ff, 1.14 V and 85 C.
     - moderate
     - The headroom bench also drives 300 kHz and 1 MHz. gmS degeneration went from about
       750 to 490 ohm and gmF's from 490 to 880 ohm, so T0 holds and Z swings about 30% less.
       Two other attempts are in the design failure notes.
     - project row ``z_headroom_lf`` (50 mV, code 15, every corner); ``make crossings``
   * - F2
     - ``cm_hold`` with 10 mismatch samples at ss_hot and code 15 read 13.9 mV. cmo sat at
       0.51 V and the output CMFB amplifier's reference-side pair 6.6 mV under VDsat, while
       ``cm_hold_mismatch`` ran at tt only.
     - serious
     - A wider CMFB share on fewer fixed-load fingers, a replica that leans to its nvdta unit,
       an output quad of 4u x 2u on half-unit tails and a 15 um mirror, so cmo sits about
       80 mV higher. The Z load replica 1.2% narrower and a Z quad of 16u x 1u.
     - project rows ``cmfb_headroom`` (50 mV, codes 0 and 15, every corner, at 300 kHz,
       1 MHz and 10 MHz) and ``cm_hold_mismatch`` at tt and ss_hot
   * - F3
     - The model had no trim code. At ss_hot and code 0 its boost read 9.97 dB against
       8.31 dB on the transistors, and 7 of 16 codes missed by more than 0.5 dB.
     - serious
     - The output node, the Z node, gmF and gmS are fitted at codes 0, 8 and 15, and the
       model takes the code and interpolates on a parabola in the root of the VDTA current.
     - project rows ``model_boost_codes`` (0.5 dB) and ``model_fit_codes`` (1 dB) at every
       corner; ``model_boost`` and ``model_fit`` at the best code
   * - F4
     - Documents against the run: ``hd3_lf`` missed at code 1 as well as code 0 at ss_cold,
       the trim's boost range, the crossings' common-mode figure and stale best codes in S1,
       H2 and H5.
     - minor
     - Corrected from the run named in the README. The lowest code at which ``hd3_lf`` holds
       is given per corner.
     - reading
   * - E1
     - The search at its design point. Behind the inverse reach-3 shelf 800 mVppd gives
       257 to 306 mV peaks at the buffer outputs, over a 160 mV threshold DAC, and the search
       picks reach 0 and loses 24 to 30 points.
     - serious
     - Planned: two DAC ranges (160 and 320 mV), each setting ranged on its own, and an
       overloaded setting never chosen.
     - planned: the ``search`` bench, project row ``search_loss`` at 400 and 800 mVppd
   * - E2
     - Start-up of the search. ``pd`` stops the ring and ``cal`` enters through a
       synchronizer on that ring, so no edge ever comes.
     - serious
     - Planned: ``en`` is a gate of ``cal``, ``done`` and ``pd``; ``done`` and the state clear
       asynchronously and release through a synchronizer on the ring.
     - planned: the ``search`` bench with its clock stopped while ``en`` is low and the
       sequences pd, cal, done, cal low and high, and pd or cal dropped mid-search (locked
       row ``search_bench``); the reset test (locked row ``search_reset``)
   * - E3
     - The figure that judges the search. The specification's eye divides out a flat gain
       that differs by 7.3 dB between reaches, so a correct search would seem to lose
       83 points.
     - moderate
     - Planned: ``search_loss`` on the eye height over the peak of the same setting.
     - planned: ``search_loss``, and a unit test in which the matched reach scores best
   * - E4
     - The whole loop on transistors: one search is 3.5 ms, about 48 days of ngspice.
     - moderate
     - Planned: the sample count and hold as RTL parameters, and the loop with the monitor on
       transistors, the equalizer as its model and the logic under d_cosim, with 32 samples
       and two settings.
     - planned: a make target with its wall time recorded
   * - E5
     - Budgets that did not close: 10 fF a side of monitor load against 3.4 mV of offset,
       and 7.02 mW at code 15 plus 1 mW of search.
     - minor
     - Planned: 30 fF a side, 5 mV sigma with the search held at +-15 mV of offset, and
       0.9 mW for the monitor and logic while searching.
     - planned: the monitor benches; ``search_loss`` at +-15 mV
