Design failure notes
====================

Each note gives what failed while the first cut was built, why, and what we changed.

Input pair offset at short length
---------------------------------

At l = 0.2 um the input pair gave 1.35 mV sigma over 30 seeded samples against its 1.5 mV
share, and unseeded runs reached 1.6 to 2.0 mV. The kit's length mismatch is an absolute
2 nm, which does not shrink with area and dominates at short channels. We moved the pair to
125u/0.25u. It now gives 0.97 mV, at about 14% more drain capacitance on the output node.

Replica PMOS headroom at ss
---------------------------

At ss the vgin replica's PMOS source (XMPR) kept less than 40 mV above Vdsat, because
vdd less vgin is only 0.27 V there. We doubled the width of every PMOS on pbias.

Uneven drops across the trim switches
-------------------------------------

Equal switches carrying binary-weighted leg currents dropped between 6 and 65 mV, which
bent the trim steps. The switch widths now follow the leg weights (19 to 33 mV), and the
codes 0 and 15 stay within 2.2% of 0.5 and 1.4375 times nominal at every corner.

Flicker noise in the resistor noise check
-----------------------------------------

A biased rhigh showed flicker noise above its thermal floor at 1 kHz and read 40% high.
The noise check now reads each resistance from a biased copy and measures the noise of an
unbiased one.

Mismatch runs that did not repeat
---------------------------------

``set rndseed`` in .spiceinit did not make mismatch samples repeatable. ``.option seed=N``
in the deck does, and every sampled run here uses it.

Ladder check that moved with its own error
------------------------------------------

The generator's in-band check compared the ladder with a target computed from its own C_F,
so a halved capacitance scale still read as 1.3 dB. The test now builds the target from
R_z and fz alone and sees the same fault as 7.3 dB.

CFE table read upside down
--------------------------

The text of Table 2.2 in the Rani thesis (Development of CM Circuits for Analog Signal
Processing and Signal Generation, section 2.3.2) gives (s+3)/(3s+1) for alpha = 0.5, which
evaluates to 0.54 at s = 4, so it approximates s^-0.5. We checked every entry against
eq. 2.6, and the test compares the tool with the reciprocal.

HD3 stimulus twice too large
----------------------------

The first HD3 bench set each side of the source from the pin gain as if it were the
differential amplitude, so the pins saw 400 mVppd. The bench now prints the measured
swing at the pins (``pins_mvpp``), which showed the error, and sets 200 mVppd.

Z common mode 20 mV off its reference
-------------------------------------

With the diode at cmz, the Z common mode sat 21 mV above vrefz at code 0 and 12 mV below
it at code 15. The sink at cmz and the fixed-load replica ran at drain voltages of 0.56 to
0.74 V, while the gmF tails sit near 0.4 V, and at l = 0.5 um that gave them about 15% more
current than a tail unit. The CMFB amplifier also held its output 0.1 V away from its own
mirror diode. Both replicas now run through a cascode on the output common mode, which holds
their tail units within 45 mV of the gmF tails' drain voltage at codes 0 to 15, and the mirror PMOS were widened to 30 um so that
their VSG matches the loads they control. The fixed Z load was then re-centred and made
long (l = 4 um) to raise the Z common-mode resistance. The error is now 5.0 mV at code 0
and 2.8 mV at code 15 (``signoff sim`` of ``cmhold`` at tt).

Z-loop margin lost at code 0
----------------------------

After the cascodes went in, the Z common-mode loop kept 54.8 degrees at code 0. The diode
pole at cmz moves with the trim current, but the amplifier's transconductance came from
nbias and did not, so at code 0 the crossing sat closest to that pole. The Z amplifier's
tails now come from nvdta, and the margin is 60.9 degrees at code 0 and 68.5 at code 15 at tt,
and at least 60.9 degrees at every corner (CI run at commit 97b70d7).

Best trim code at the end of the range
--------------------------------------

With a 5.7 um gmS degeneration resistor the shape error grew with the code at every corner,
so the best code was 0 at tt, ss_cold and ff_hot and the trim had no range left on one side.
gmS was too strong. The resistor is now 11 um long, and the best codes are 7, 6 and 8 at
tt, ss_cold and ff_hot (``signoff sim`` of ``shape`` at each corner). In the CI run at
commit 97b70d7 the shape error at the best code is 0.11 to 0.19 dB, and the 1 to 200 MHz
error is 0.85 to 1.03 dB, so the stretch row ``shape_200m`` misses at ss_cold. It was
0.88 to 1.00 dB before. The miss is printed and listed.

Common modes under mismatch
---------------------------

With mismatch, 10 fixed-seed samples at tt, the Z common mode still strays by up to 20 mV
from vrefz at codes 0 and 15, against 10 mV in the project's ``cm_hold_mismatch`` row. The
error is the spread of the load and tail currents over the Z loop's transconductance
(gm of the amplifier times the mirror ratio at cmz). That transconductance over the Z
node's capacitance is the loop's crossing, 60 to 80 MHz, which the diode pole at cmz
limits, so it cannot simply be raised. Four attempts are recorded.

1. Cascoded sink and replica, wider mirror PMOS and a long fixed load: nominal error down
   from 21 to 5 mV, mismatch maximum 31 to 36 mV.
2. Z amplifier on nvdta: margin restored, mismatch maximum unchanged.
3. Four tail units in the fixed-load replica instead of one: mismatch maximum 18 mV at
   code 0 and 22 mV at code 15, sigma of the Z common mode 8.5 and 8.1 mV, at 0.25 mW more
   at code 15. The replica cascodes on outp and outn added 0.4 pF to each output node and
   raised the 1 to 200 MHz shape error at ss_cold from 1.03 to 1.57 dB.
4. One cascode for each replica, on the output common mode from the R_L midpoint, which
   takes that load off the output pair: mismatch maximum 19.6 mV at code 0 and 14.9 mV at
   code 15, sigma of the Z common mode 6.0 and 5.6 mV. The output common mode stays within
   3.5 mV in every sample. The rest comes mostly from the single tail unit that sinks cmz
   and from the gmF tails.

5. The bandwidth repair reworked the Z loop (a smaller CMFB share for margin, the cmz diode's
   drain resistor, a wider fixed Z load and the 8u x 1u nvdta unit). On the extracted core the
   worst sample is 12.8 mV at tt code 15, and 3 of 20 samples exceed 10 mV (CI-style run of
   ``signoff run signoff/vari_slope.toml`` at commit a9135fd).

The circuit still works in every sample, but the row stays unmet and is listed.

Junction areas out of step with the fingers
-------------------------------------------

Three edits gave devices source and drain areas that did not follow their finger count,
and one edit dropped a length. The cell test now computes as, ad, ps and pd from w and ng
for every MOS and requires w, l and ng on each.

Output pole at 270 MHz
----------------------

The first cut met every row in band, but its gain fell 8.1 dB under the shelf at 500 MHz at
tt (``gap500_db``), and the linear PRBS7 eye through the trace opened to 39% (``signoff sim``
of ``shape`` at tt). A probe that splits the output node's admittance by device, at 500 MHz
with the gyrator opened, gave 1.14 pF and about 620 ohm on each side: followers 409 fF,
gmF gates 249 fF, output loads 219 fF, input and gmS drains 88 and 87 fF, and 85 fF of
estimated wires. The earlier figure of 2.1 pF against 290 ohm came from the same kind of
probe read with a differential current of half the size, so both numbers were off by two
and their product was right. We recorded each step (``signoff sim`` of ``shape``, gap and
eye at tt unless a corner is named):

1. A 9.6 pF cap_cmim across the 75 ohm input degeneration alone: 6.6 dB and 50%.
2. Followers from 68u x 2.2u to 24u x 0.5u: their load fell to 42 fF, 4.3 dB and 72%.
   The long followers ran near their own transit frequency, so their gate looked almost
   unbootstrapped at 500 MHz.
3. gmF from 64u x 1u to 32u x 0.5u: 73 fF, 2.4 dB and 89%.
4. gmS from 128 to 64 um and the output CMFB loads halved: 1.87 dB and 93%, but the best
   code at ff_hot reached 11 with 0.40 dB of shape error.
5. Degeneration of 150 ohm with the capacitor swept from 4 to 15 pF: the gap stayed at 1.6
   to 1.7 dB, because every larger capacitor moved the best code down with it.
6. Sense resistors R_L from 3.3 to 2.2 kohm a side, which lifts the pole at a cost of
   1.5 dB of flat gain: 0.66, 1.27 and 1.15 dB at tt, ss_cold and ff_hot, eye at least 94%.
7. Output loads at l = 0.35 um with the same W/L: -0.03, 0.48 and 0.84 dB.

Each step cost something that then had to be mended, as the next notes say. Noise rose from
6.8 to 8.3 nV/rtHz at ff_hot and HD3 improved to -42 dBc, both in the CI-style run of
``signoff run signoff/vari_slope.toml`` on the schematic.

Z-loop margin after the cut
---------------------------

Smaller gmF drains and gmS gates took capacitance off the Z common-mode node, so its loop
crossed higher and kept only 56.5 degrees at ss_cold code 15. A wider cmz diode (1.2 times
ratio) broke the loop's operating point at ss_cold code 15 (a negative margin, the CMFB at
its rail). We cut the CMFB share of the Z loads instead (XMCZP from 34.8 to 31.2 um) and
widened the fixed Z load to match, which gave 60 degrees and more.

Z common mode across the trim range
-----------------------------------

With the smaller CMFB share, the Z common mode moved from +7 mV at code 0 to -10 to -18 mV
at code 15 at ff_hot and at ff transistors on 1.14 V and 85 C, which failed the 10 mV band of
the start-up row there. The cmz diode sees its VSG as VSD, which grows with the trim
current, while XMCZP on Z keeps a fixed VSD, so the mirror ratio fell with the code. A
3.6 kohm rppd in the diode's drain now drops its VSD with the current it carries, and the
error stays within 9 mV at every corner and crossing (``signoff sim`` of ``cmhold`` at
seven corners).

Offset after the cut
--------------------

The smaller followers and the larger degeneration, which lowers the DC gain from the gates
from 0.73 to 0.59, raised the offset sigma to 3.93 mV over 200 samples, where the 30-sample
row still read 3.3 to 3.6 mV. Disabling the mismatch of all but one group at a time (100
samples each) showed the split tails of gmF as the largest share (2.4 mV), then the
followers (2.0 mV). Moving only the gmF tails to l = 1 um, fed from the 0.5 um nvdta diode,
made the mirror ratio depend on the code: power at code 15 rose to 8.08 mW and the Z loop
latched at ss_cold code 15. Every nvdta mirror, the diode in vs_bias included, now uses an
8u x 1u unit, and the followers are 48u x 0.5u. The sigma is 3.04 mV over 100 samples and
2.92 mV in the 30-sample row.

Mismatch samples that move with the netlist
-------------------------------------------

Adding one resistor moved the 30-sample offset sigma from 3.33 to 3.60 mV with no change to
the circuit's matching, because the seeded draws are taken in netlist order. We size for
matching on 100 or 200 samples (``signoff sim ... --samples 100``) and treat the 30-sample
row as one draw of that spread.

Tail headroom at ss_cold and code 15
------------------------------------

The 8u x 1u unit has a VDsat of 0.20 V at ss_cold and code 15, where the gmF and gmS tails
sit at 0.20 to 0.21 V, so they reach the edge of saturation. The first cut kept 41 to 48 mV
there. Three attempts, each run with ``signoff sim`` at ss_cold:

1. A 16u x 1u unit (VDsat 0.16 V) restored 47 mV, but the start-up bench then latched at
   ss_cold code 15 from a zero start. The output common mode rose to 1.0 V while Z fell to
   0.2 V, and the pair of states swapped every 10 to 20 us. In common mode gmF and gmS
   invert twice, so they form a positive loop that only the tails' saturation limits.
2. gmS at l = 0.35 um gave no lower VGS (its threshold rises at short length).
3. gmS at 96 um gave 23 mV, and the Nyquist gap at ff_hot grew from 1.20 to 1.40 dB once
   the gmS degeneration was re-centred.

We kept the 8u x 1u unit and the 64 um gmS. Every row holds at ss_cold code 15 (HD3
-40.4 dBc there is the worst corner of that row), and the margin is recorded in the
design review.

Core bench behind the bias cell
-------------------------------

The bench of the core alone, ``corecmfb``, feeds nvdta through its own copy of the bias
diode. When vs_bias moved to the 8u x 1u unit the copy stayed at 4u x 0.5u, so every tail in
the core ran at the wrong current and the Z loop showed -24.9 degrees at ss_cold code 15. A
cell test now requires the bench's XMNB and XMNV to carry the sizes of vs_bias. On the
extraction the row reads 79 to 86 degrees.

Peaking capacitor on the extracted core
---------------------------------------

With the core extracted (52 fF of wiring on each output against the 40 fF estimated), we
swept the peaking capacitor (``signoff sim`` of ``shape`` at the three corners). At 60 um the
gap at ff_hot was 1.40 dB and the best code there reached 11. At 70 um the best code at
ss_cold fell to 2, outside the range of 4 to 11 that the trim must keep. We kept 65 um
(6.3 pF), where the gap is 0.50, 0.85 and 1.17 dB at tt, ss_cold and ff_hot.

Nyquist gap at the fast, low-supply crossing
--------------------------------------------

``make crossings`` on the extracted core gave a Nyquist gap of 1.53 dB at ff transistors,
1.14 V and 85 C, over the project's 1.5 dB. Followers of 40u x 0.5u instead of 48u x 0.5u
took 10 fF off each output and brought it to 1.47 dB, at an offset sigma of 2.75 mV over 100
samples. The case runs in CI as the project row ``nyquist_gap_low_supply``.

The second crossing run then ran that row at every crossing and found 1.57 dB at ff
transistors with worst-case passives, 1.14 V and 85 C. The output CMFB loads went from
58.8 to 33.6 um (17 fF less on each output) with the fixed load re-centred, which gave
1.48 dB there and 1.41 dB at ff_hot on 1.14 V. It cost 3 dB of HD3 at ss_cold code 15
(-38.0 dBc, 2 dB from the limit), and the Z common mode under mismatch read 17.9 mV in the
next run against 12.8 mV before, a draw that moved with the netlist as well as with the
design.

Model output node with one capacitor
------------------------------------

The first fit put R_L and one C_out at the output node and fitted the Z node up to 3 GHz.
In a ``signoff sim`` run of the model bench it missed the transistors by up to 0.885 dB
between 1 MHz and 1 GHz, within the project's 1 dB but with little margin. The output node's
admittance is not a plain R and C up to 3 GHz, because part of its capacitance acts through a
series resistance. The model now puts that share (c_x) behind its own resistance (r_x), which fits
the node's admittance within 0.035 dB, and the Z node is fitted up to 1 GHz, where the ladder
is still its own. The bench then read 0.34, 0.36 and 0.34 dB at tt, ss_cold and ff_hot.

Ladder exits drawn for one unit size
------------------------------------

The layout script chose the x of each ladder section's exit vias from a fixed list of 58
places, made for units of 34.59 um. With the planted fault's units of 24.47 um the last places
fell on the next column's unit, and the extraction joined the bottom plates of sections 4 to
6 to the dummy ring on vss. The model bench on that copy read a best code of 15, a boost of
1.0 dB and a model fit of 6.19 dB, and ``shape_tt`` read 4.66 dB, which looked like a catch
but came from the short. The places now span the unit's own side less 3 um at each end, which
gives the same 58 places and an identical GDS for the nominal ladder. The copy's extraction
then held every section between its own nodes.

Ladder scale that the shape rows do not see
-------------------------------------------

With every ladder capacitor at half its value and the layout drawn correctly, ``shape_tt``
read 0.51 dB at code 8 on the extracted core at tt (0.21 dB in the last CI run), and the best
code moved from 9 to 6 with 0.51 dB there. Halving C moves G_z/C_F and so the whole shelf up
by about an octave, and an ideal shelf an octave off reads only 0.44 dB of shape error from
1 to 100 MHz, because the error takes out the best flat gain and the rise keeps its 10 dB per
decade. Four times off still reads 0.98 dB. The model bench on the copy saw it. The fitted
C_F fell from 85.7 to 61.4 nS s^0.5 (0.72 times, against 1/sqrt(2) for a pure capacitance
scale) and the shelf zero rose from 2.12 to 3.87 MHz. We added the project row ``zero_tt``,
which holds the fitted zero at typical within 25% of 2.5 MHz, and the planted fault
``ladder_scale`` now fails it.

Slow transistors at 85 C on 1.14 V
----------------------------------

The fourth locked corner, ss_hot (ss, 1.14 V, 85 C, worst-case passives), was first run on
the design as it stood (``signoff sim`` of each bench at ss_hot on the extracted core, at
commit d764f26). Shape 0.237 dB, noise 9.67 nV/rtHz, HD3 -38.4 dBc, the DM loop, the model
and the eye all held, but the trim search picked code 15. Four rows missed:

- ``cmfb_pm_z``: 81.0 degrees at code 0 and -62.3 degrees at code 15.
- ``startup``: at code 15 the Z common mode never came within 10 mV of vrefz (11.6 mV off).
- ``cm_hold``: 11.6 mV at code 15.
- ``cm_hold_mismatch``: 18.4 mV, already listed.

At code 15 the gmS tails sat 52 mV under VDsat, the gmF tails 36 mV and the Z load replica's
cascode 148 mV. The Z stack (Z load, gmS VGS and tail) needed 1.145 V of the 1.14 V supply,
so the common-mode loop through gmF and gmS lost the tails' high impedance and went unstable.

Z stack headroom
----------------

We added a bench, ``headroom``, that prints the least VDS - VDsat of the Z stack through the
HD3 row's swing, and held it to 50 mV at code 15 in the project row ``z_headroom``. The swing
turned out to be the hard part. At ss_hot and code 15, 200 mVppd at 10 MHz swings Z by
+-92 mV, and gmS's sources follow their gates at 68%, because its degeneration gives
gm R = 4.3 and not the 0.5 of the first plan. The tails therefore lose 63 mV on top of their
DC margin. Each step below was run with ``signoff sim ... headroom --corner ss_hot --at
code=15 --schematic``:

1. An nvdta unit of 16u x 1u (tail VDsat 0.26 to 0.21 V), gmF on 4 units, Z loads of
   200u x 2u: gmS tails -51 mV.
2. Z loads of 240u x 1u and vrefz raised to 0.70 vdd: 13.7 mV, now at the CMFB share of the
   Z loads.
3. An nvdta unit of 24u x 1u (VDsat 0.19 V) and Z loads of 300u x 1u: 28.7 mV, but the Z
   common mode sat 23 to 35 mV above vrefz. At the higher Z common mode the shared CMFB
   amplifier's sense pair kept only 0.21 V of VDS, and the loop gain fell to about 4.
4. gmF on 3 of the 7 original units, which lowers its VGS by 80 mV and the Z loads' current,
   with the replicas re-centred and XRCZ cut to 2.5 kohm: 53.7 mV.
5. A Z amplifier of its own, vs_cmfbz, on one nvdta unit with its mirror sized like the cmz
   diode so that ctl sits near its diode's voltage, 790 ohm of degeneration, and the CMFB
   share widened to 84 um: 54.3 mV at ss_hot and 62.8 mV at ff_hot. The Z loop keeps 70 to
   74 degrees and ``cm_hold`` reads at most 9.2 mV over the four corners.
6. The crossing run (``make crossings``) then found the cmz diode at 35.4 mV at ff
   transistors with worst-case passives, where XRCZ's drop takes most of its VSD, and the Z
   loads at 48.8 mV at ff transistors on 1.14 V. XRCZ went from 7 to 6 um, which gives the cmz
   diode 56.9 mV there. We also re-centred the Z common mode (Z loads of 364 um, vrefz 2 mV
   lower), but in the ``make check`` run at commit c945d1d ``cm_hold_mismatch`` then read
   11.5 mV at tt and the Z loads at ff on 1.14 V 47.0 mV, so that step was undone. With XRCZ
   alone the Z loads there read 49.5 mV (``signoff sim benches/crossings.toml headroom`` on
   the extracted core). ss_hot wants the Z common mode no lower and ff on 1.14 V no higher,
   and the Z loop holds it to vrefz within 6 to 10 mV over the corners, so that crossing
   stays 0.5 mV short and is listed.

With the tails saturated at every corner, HD3 at 10 MHz and code 15 improved from -47.5 to
-61.0 dBc at tt on the schematic.

Shared CMFB amplifier
---------------------

The first step towards a lower-VDsat unit widened the tails of vs_cmfb to keep the Z
amplifier's current, which doubled the output amplifier's current as well. Its ctl then sat
0.1 V from its own mirror diode at ff_hot and code 0, and the output common mode moved to
10.9 mV off vrefo (``signoff sim ... cmhold --corner ff_hot --schematic``). The output
amplifier went back to its own sizes, and the Z amplifier became the separate cell vs_cmfbz.

Best trim code at the end of the range
--------------------------------------

Less gmF degeneration makes T0 follow gm more closely, so the trim's best code now spreads
further between ss_cold and the hot corners. At ff_hot and ss_hot the shape error still falls
with the code at code 15, where it reads 0.41 and 0.26 dB. Three attempts, each with
``signoff sim ... shape --schematic`` at tt, ss_cold, ss_hot and ff_hot:

1. gmF on 3 units with 650 ohm of degeneration: best codes 15, 8, 15 and 15.
2. The same with 490 ohm: 10, 4, 15 and 15. This is the design.
3. gmF on 4 units with 750 ohm: 13, 6, 15 and 15, with the gmS tails at 48.4 mV of headroom.

Every shape error stays under 0.45 dB, but the window of codes 4 to 11 at ff_hot and of at
most 13 at ss_hot is not met, so the trim has no range left above at the hot corners.

HD3 at 1 MHz and code 0
-----------------------

At 1 MHz the gyrator loop takes most of the input current through gmS, and at code 0 gmS runs
at half its nominal current, so its signal current reaches about two thirds of its bias. HD3
read -30.9 dBc at ss_cold and -33.9 dBc at tt (``signoff sim ... hd3lf --at code=0`` on the
extracted core), while code 15 reads -55.8 dBc or better, and every device of the Z stack
keeps 57 mV or more above VDsat over the swing. Three attempts:

1. The design above: -30.9 dBc at ss_cold, code 0.
2. gmS degeneration from 780 to 1060 ohm: -30.7 dBc. The current is set by the loop, so
   degeneration does not help, and T0 fell until the best code at tt was 15.
3. A trim range of 0.7 to 1.44 times the nominal current instead of 0.5 to 1.44 (a fixed leg
   of 14 units): -38.9 dBc at ss_cold, code 0, but the best code at ss_cold fell to 0 and at
   tt to 7, with ff_hot still at 15, so the trim had no range at either end. It was not kept.

The project row ``hd3_lf`` stays unmet at code 0 and is listed.

Output CMFB amplifier out of range at ss_hot
--------------------------------------------

At ss_hot and code 15 the output CMFB share carried 10.8% of the output current, against 7% by
design, and cmo sat at 0.51 V. The amplifier's reference-side pair (``xcmfbo.xm3/xm4``) has its
drain on cmo, so it sat 2 mV under VDsat at the operating point and 6.6 mV under it through the
HD3 row's swing. Over 10 mismatch samples at ss_hot the output common mode strayed by up to
12.5 mV on the schematic (``signoff sim ... cmhold --corner ss_hot --at code=15 --schematic``).
Two causes added up:

- The fixed loads run at a VSD of about vdd/3 while their replica diode runs at its VSG (0.63
  to 0.75 V), so the loads deliver 7% less than their width ratio at ss_hot, more as the trim
  code raises VSG.
- The amplifier's gain from cmo to its input is only about 15, so cmo's distance from the
  mirror diode's voltage shows as an error of (cmo - dsen)/15.

Each step below was read on the schematic at every corner and codes 0 and 15 with an
operating-point deck that prints each device's margin (a scratch deck, not committed), and the
last with ``signoff sim ... cmhold --schematic`` and its mismatch samples:

1. A drain resistor in the replica diode (1.7 kohm), so that it runs near the loads' VSD: the
   share fell to 0 at ff_hot, where the loads then over-delivered and the output common mode
   rose 63 mV above vrefo. Dropped.
2. A wider CMFB share on fewer fixed-load fingers at the same total width (58.8 and 112.2 um
   against 33.6 and 138.6 um), with the replica scaled: cmo rose by 40 to 65 mV and the pair's
   margin at ss_hot to 63 mV, but at ff_hot and code 0 the share fell to 1.7% and the error rose
   to 8.8 mV.
3. A narrower input quad (4u x 1u) keeps VGS - VDsat larger, but at full tail current it left
   the tails 16 mV above VDsat. With the tails halved the pair and the tails read 72 and 92 mV.
4. The mirror halved to 15 um, so dsen sits nearer cmo at the slow corners, and the replica
   moved 7% towards its nvdta unit (7.8 and 25.8 um against 8 and 24 um), because the
   shortfall grows with the gmS current. The share then stays between 8.2 and 9.6% at ss_cold
   and ss_hot over the codes, where it ran from 8.8 to 10.8%.

On the extracted core the pair then kept 70.4 mV at ss_hot (``signoff sim ... headroom
--corner ss_hot``), and ``cm_hold_mismatch`` read 7.44 mV at ss_hot and 5.76 mV at tt, where
it read 13.9 and 9.66 mV. A longer mirror for more gain (30u x 1u) moved the error by under
1 mV.

The Z common mode under mismatch was also near its limit, 11.3 mV at ss_hot on the
schematic. The Z load replica narrowed by 1.2% (161.95 um) centres the Z amplifier at the slow
corners.

After the gmS change below, the ``signoff run`` of the project configuration read
``cm_hold_mismatch`` at 9.63 mV (output, ss_hot, code 15) with the Z common mode at 9.0 mV,
because the extracted core draws its mismatch on other devices than the schematic. Most of
what is left is the quads' own offset, so both quads got more area at the same inversion
level. The output quad went to 4u x 2u, since at 2 um a quad four times larger (8u x 2u) sits
in weaker inversion and left its pair at 36 mV. The Z quad went to 16u x 1u, with twice the
transconductance, which on the schematic had cost the Z loop 12 degrees at ff_hot. On the
extracted core ``cm_hold_mismatch`` then reads 5.84 mV, the Z loop keeps 80 degrees and
``cmfb_headroom`` 60.6 mV (``signoff sim`` of ``cmhold``, ``cmfb`` and ``headroom`` at commit
8904176).

A side effect is left open. The fixed output loads now carry more current in less width, and at
ss_hot and code 15 they leave saturation on the peaks of the HD3 row's swing at 10 MHz: -30 mV
on the extracted core after the gmS change below, against +3 mV before this work
(``signoff sim ... headroom --corner ss_hot`` at commit be276dc). No row holds the output loads.
HD3 at 10 MHz and code 15 reads -67.1 dBc at ss_hot and -64.3 dBc at ss_cold in the same
build, so the distortion they add is small.

Layout: two straps on a 2 um tail
---------------------------------

The halved output amplifier tails are 2 um fingers. The amplifier builder spreads two Metal2
straps over a finger's height, which left 0.17 um between them on a 2 um finger, and the kit's
DRC flagged M2.b twice (``signoff run signoff/vs_core.toml``). Straps on a tail under 3 um are
now 0.38 um wide. The input quad went to one 4 um finger a device, since four straps do not fit
on a 2 um finger either, and the first layout with two 2 um fingers failed LVS with cmo joined
to the quad's sources.

Z stack at 300 kHz and 1 MHz
----------------------------

At low frequency the gyrator loop takes nearly all the input current through gmS, so Z swings
about 1.2 times as far as at 10 MHz. With 200 mVppd on the pins at code 15 and ss_hot the Z
loads read 32.9 mV at 300 kHz and the gmS tails 45.4 mV on the schematic (after the CMFB
repair above), against 50 mV. Each attempt was run with ``signoff sim ... headroom --corner
ss_hot --at code=15 --schematic``:

1. vrefz lowered from 0.729 to 0.724 vdd with vrefo kept: the loads and the tails balance at
   38.2 and 41.1 mV.
2. The Z loads, the Z CMFB share, the Z replica and the cmz diode all 1.5 times wider, at the
   same current densities: 40.5 mV (the loads), with the tails at 47.2 mV. In moderate
   inversion their VDsat hardly falls with width, and Z gains about 0.1 pF a side.
3. gmS degeneration from about 750 to 490 ohm, with gmF's from 490 to 880 ohm so that T0 and
   the boost at tt and code 8 stay where they were (10.08 dB against 9.89 dB, ``ac`` bench). Z
   then swings about 30% less: 58.8 mV at ss_hot, 80.1 mV at ff_hot. This is the design.

The cost is noise. The Z node's noise current reaches the input through gmS, and the noise at
ss_hot rose from 9.52 to 10.55 nV/rtHz on the schematic (10.43 on the extracted core) against
12. Halving the gmS degeneration (375 ohm, with gmF at 1.1 kohm) gave 69 mV but 11.24 nV/rtHz,
too near the limit. The shape error fell at every corner on the schematic (0.44 dB at worst,
from 0.52 dB), HD3 at 10 MHz held at -59.8 dBc at ss_cold, and HD3 at 1 MHz and code 0
improved by about 2 dB.

Macro supply straps next to capacitor plates
--------------------------------------------

The first macro drew its vss straps in TopMetal1 from the bias block's bottom band and from
both ends of the input stage's substrate ring. The kit's DRC flagged TM1.b three times
(``signoff run signoff/vari_slope_macro.toml --only drc``): each strap passed 0.18 um from the
TopMetal1 plate of a cap_cmim, the bias block's capacitor column and the input stage's
coupling capacitors, against 1.64 um. The bias strap now runs 1.5 um under the block, and the
input stage's straps leave its ring in the two gaps between its capacitors, 75 um in from
each side and mirrored about the centre line. DRC then passed.

Best trim code on the drawn macro
---------------------------------

On the macro's extraction the best codes are 8, 3, 15 and 15 at tt, ss_cold, ss_hot and
ff_hot, as on the extracted core: at equal passives ss_cold takes 11 units of the VDTA current
(8 fixed and 3 of the trim) and ss_hot more than the 23 that code 15 gives. The window of codes 4
to 11 spans a current ratio of 19/12 = 1.58, and the spread between ss_cold and ss_hot is more
than 23/11 = 2.09, so no setting of a passive holds every corner inside it. The Nyquist gap is
not the limit here: it reads 0.58 dB at worst (ss_cold) and 0.37 dB at ff_hot on 1.14 V on the
macro's extraction. Three attempts, each run with ``signoff sim signoff/vari_slope.toml shape``
at the four corners on a copy of commit 5e3e867 with the change, vs_input and vs_bias as
schematics and the other blocks extracted, where the unchanged copy gave best codes 8, 3, 15
and 15:

1. The peaking capacitor from 65 to 70 um: best codes 5, 2, 15 and 15, the gap 0.56 dB at
   ss_cold against 0.45 dB. A larger capacitor moves every best code down, as on the core.
2. The DAC split as a fixed leg of 4 units and a trim step of 1.75 units (legs scaled in
   width): 5, 2, 10 and 10. The hot corners sit near 24.5 units, and ss_cold falls out below.
3. A fixed leg of 4 units and a step of 2 units: 6, 4, 11 and 10, inside the window, with the
   VDTA current at tt's best code unchanged. Code 15 then gives 34 units against 23: the power
   at tt and code 15 reads 8.25 mW against 8 mW (``power``), and at ss_hot and code 15 the Z
   stack keeps 21.1 mV at 10 MHz and 12.8 mV at low frequency and the CMFB amplifiers
   46.6 mV (``headroom --at code=15``), against 77.1, 57.3 and 63.1 mV unchanged and 50 mV
   limits. It also departs from the trim law I_nom (0.5 + code/16) that the model and the
   search logic take.

Every setting that holds the window needs more than about 31.7 units at code 15, which leaves
no power margin at tt, so the design keeps its DAC and capacitor. The shape error at the hot
corners falls by less than 0.01 dB a code at code 15 (0.29 and 0.37 dB there), and every row
holds at the codes that the search reaches. A trim current that rises with temperature would
hold the window; it is listed in the pending list.

Offset on the extraction of every block
---------------------------------------

With every block drawn, the 30-sample offset row read 3.47 mV in the CI run at commit
dee36a2, over the 3.4 mV that the margin work keeps, where it read 3.11 mV with only the core
extracted. The seeded draws follow the netlist's order, and the drawn input pair is now eight
fingers a side, so the draws fell on other devices: 100 samples of the same netlist read
3.01 mV (``signoff sim signoff/vari_slope.toml offset --corner tt --samples 100``). The drawn
macro had gap margin left (0.58 dB at worst against 1.2 dB), so the followers went from
40u x 0.5u back up to 56u x 0.5u, 20 fF more a side on the output node. The offset reads 3.33 mV
over 30 samples and 2.84 mV over 100, and the gap on the macro's extraction 0.71 dB at worst
(ss_cold) and 0.46 dB at ff_hot on 1.14 V, with the best codes unchanged.

Power-down fault that no row sees
---------------------------------

The planted fault leaves the power-down pull-down on outn (XPON) out of the core's schematic
and layout. On the faulted extraction the modes bench read 3.75 uA from vdd with pd high at
ff_hot and code 15, the same as the design's own figure, so ``pd_current`` does not catch it
(``signoff sim signoff/vari_slope.toml modes --corner ff_hot --at code=15`` at commit e856383
with the patch applied). The output sense resistors R_L run from outn through outmid to outp,
so XPOP holds both nodes at vss through 4.4 kohm. With both output pull-downs left out the
figure was 3.87 uA, because the input and gmS tails discharge the output pair within 0.2 us
of pd rising, before their own gates fall. A row that caught the fault would need the pair's
second path removed, and the design keeps it, so the fault stays in the configuration and is
listed in the pending list as not caught.

Subcircuit parameters with a unit suffix
----------------------------------------

The first try at the reach segments wrote their lengths as ``l={seg_a_l}u`` inside vs_core.
ngspice read the braces and dropped the suffix, so each segment came out metres long and the
reach pins moved the gain by 0.07 dB. The sizes are now plain numbers. ``shape_reach`` judges
each reach against its own shelf, so a segment that does nothing reads as several dB of shape
error there.

Layout builds that ran side by side
-----------------------------------

The first CI run on a new machine failed two of the three planted faults in their builds, not
in their rows. The kit's PCell library writes its preprocessed via module to the temporary
folder under a fixed name and removes it after loading, so the three fault builds, which run
``make layout`` at the same time, deleted each other's file (``FileNotFoundError`` for
``via_stack_code_pre.py`` and then "no PCell rppd", in the fault's build log of the CI run at
commit adb634f). Every KLayout call in the Makefile now sets ``TMPDIR`` to the checkout's own
``build/tmp``, so each build keeps its file.

Search that keeps the wrong code
--------------------------------

The power-up search closed on the model fitted at tt lost 21.3 points of eye height over peak
against the best of the 64 settings behind the specification's trace at 400 mVppd launch, and
11.4 points at 800 mVppd, mean of five seeds (``signoff sim signoff/vari_slope.toml
searchloss --corner tt``, before the first CI run of the search). The limit is 5 points. We
made three attempts:

- The algorithm as specified, with the 30th percentile of |v| and the peak as the largest
  code with four hits, gave the figures above, 29.7 points on the worst seed. At 400 mVppd the
  peak sits near 100 codes of the 160 mV range, so one code is 1% of the figure, about as much
  as the figure differs between neighbouring codes.
- The same algorithm fed with exact quantiles of the model's waveforms, with no noise, no
  offset and no quantization (a one-off script that is not committed), still lost 13.7 to
  17.7 points on every trace. Its figure is largest at codes 5 to 10, while the eye height over
  the peak is largest at codes 0 and 1 of the same reach, where the weaker boost of the top of
  the shelf lowers the peak more than it closes the eye. Noise and offset are not the cause.
- The percentile step moved to the 70th percentile (15% of the samples hitting), in a copy of
  the logic run through the same bench at tt, lost at most 6.2 points behind the
  specification's trace, but 14.8 points behind the inverse reach-1 shelf at 400 mVppd.

The logic keeps the 30th percentile of the architecture, and ``search_loss`` is listed in the
pending list with these figures. A figure that tracks the eye height over the whole grid needs
the architecture's figure of merit chosen again.

Ring dither that followed the corner
------------------------------------

The first ring dithered its falling edges alone with narrow NMOS legs in each stage (0.25u
and 0.4u beside 1.4u), and the two steps came out 5.4 and 9.6% of the period at ss_cold
against 9.5 and 13.4% at ff_hot, since the narrow legs did not carry their width's share of
the current. Legs of whole units on both sides, with their switches on the source side, still
scaled the period by 0.74 of the ideal at ss_cold against 0.97 at ff_hot, because part of each
stage's delay does not follow the starving current. The dither now adds units to the PMOS
diode of the starving bias, which moves every starving current at once, with the switches on
the drain side, where their drop does not degenerate the added units: 6.7 to 7.9% and 10.0
to 11.9% over the corners (``signoff run signoff/vs_ring.toml`` at commit 1d7947e).

Search logic in Icarus
----------------------

``before`` is a keyword of SystemVerilog and stopped Icarus from parsing the search bench, so
the variable was renamed. The registers missed a ``pd`` edge applied at time 0, so both logic
benches now hold every input unknown for 1 ps first.

Eye monitor comparator and threshold DAC
----------------------------------------

The first comparator kicked back 8.9 mV on the buffer outputs with 220 mV across them, because
the lower gate inverts first when the tail opens. Dummy gates on a delayed copy of the clock
gate's output and a tail that opens in two steps cancel it (3.6 mV at worst). The SR latch
loaded the comparator's outputs unevenly with its state, so decisions near the trip point
alternated with about 1 mV of memory; inverters in front of the latch removed it. The input
devices were shrunk to 9u x 0.18u to bring the input capacitance from 33 fF to 27.6 fF with
the route. The DAC's swap of the reference pair first settled to 1.4 LSB within half a period,
because the array's drain capacitance sat on the load resistors. Cascodes a fixed drop below
vdd, with capacitors holding the common mode, bring it to 0.05 to 0.34 LSB, which still misses
the 0.1 LSB row at ss_cold and ss_hot (signoff run of signoff/vs_monitor.toml at commit
565ee9d).
