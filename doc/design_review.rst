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
     - ``startup`` row; planted CMFB polarity fault (not built yet, listed as pending)
   * - R5
     - Sign-off of a drawn core. A configuration of kind models runs no DRC, LVS or
       extraction, so a broken layout would pass.
     - serious
     - Once drawn, vs_core gets its layout key in the models configuration and a second
       configuration of kind analog checks DRC, LVS and extraction.
     - not built yet, listed as pending
   * - R6
     - Model boost at 100 MHz with 0.5 to 0.8 pF on each output node. A pole placed after
       the shelf has the wrong sign and misses the transistors by 0.55 to 1.04 dB.
     - serious
     - The Verilog-A model places C_out and C_z at their own nodes.
     - ``model_boost`` row (model not built yet, listed as pending)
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
       9.3 mV at every corner. With mismatch the output common mode holds within 3.5 mV,
       but the Z common mode strays by up to 19.6 mV, so ``cm_hold_mismatch`` is unmet and
       listed.
     - ``cm_hold`` and ``cm_hold_mismatch`` rows of the project configuration, codes 0 and
       15, 10 fixed-seed samples
