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
