vari-slope datasheet
====================

vari-slope is a half-order continuous-time linear equalizer for the receive front end of a
1 Gb/s serial link, in IHP SG13G2 at 1.2 V. Its gain follows the shelf

.. math::

   H(s) = \frac{1 + (s/\omega_z)^{0.5}}{1 + (s/\omega_p)^{0.5}}, \qquad
   f_z = 2.5\ \mathrm{MHz}, \quad f_p = 250\ \mathrm{MHz}

which rises 10 dB per decade between the two corners, so it undoes a trace whose loss climbs
at the same rate. The shelf comes from a fractional-order inductor at the output node. A fully
differential VDTA in a gyrator loop is loaded at its Z node by a 7th-order CFE ladder of rppd
and cap_cmim, whose admittance follows s^0.5, and the gyrator turns it into an impedance that
rises as s^0.5 in parallel with the load resistor. A 4-bit trim sets the VDTA current. It
trims the top of the shelf rather than setting its height: at tt it moves the boost from 1 to
100 MHz from 9.17 dB at code 0 to 10.36 dB at code 15, against 10.2 dB for the ideal shelf
(|run|), and each part is set to the code that fits the shelf best.

The IP contains the input stage with its termination, the equalizing core ``vs_core``, the
output followers for the slicer and the bias block, drawn and assembled into one macro of
360.99 x 950.46 um. Every block is simulated from its extraction, with the routes between the
blocks taken from the macro's extraction.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``inp``, ``inn``
     - input
     - line input, 100 ohm differential termination, AC coupled
   * - ``outp``, ``outn``
     - output
     - equalized output to the slicer, common mode 0.31 to 0.45 V over the corners (operating points at codes 0 and 15 on the netlists of the CI run at commit 2a7be14, before the mode devices were added)
   * - ``ibias``
     - input
     - bias current, 50 uA sourced from ``vdd``
   * - ``trim0`` to ``trim3``
     - input
     - static trim code, 0 or ``vdd``, ``trim3`` the most significant bit
   * - ``reach0``, ``reach1``
     - input
     - static reach, 0 or ``vdd``, ``reach1`` the more significant bit; reach 0 is the shelf of the results table
   * - ``pd``
     - input
     - power-down at ``vdd``, with ``ibias`` off
   * - ``vdd``
     - supply
     - 1.2 V
   * - ``vss``
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supply ``vdd``
     - 1.14 to 1.26 V, 1.2 V nominal
   * - Junction temperature
     - 0 to 85 C
   * - Bias input ``ibias``
     - 50 uA sourced from ``vdd``
   * - Trim code
     - 0 to 15, static during operation, 8 nominal
   * - Source
     - 100 ohm differential (2 x 50 ohm)
   * - Load
     - 50 fF on each of ``outp`` and ``outn``
   * - Data rate
     - 1 Gb/s, so the Nyquist frequency is 500 MHz

Every row is judged at four corners. The trim code is fitted at each corner, so the
results at the best code assume that the part is trimmed at its own corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives (rppd, rhigh, cap_cmim)
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.14 V
     - 0 C
     - worst case
   * - ss_hot
     - slow
     - 1.14 V
     - 85 C
     - worst case
   * - ff_hot
     - fast
     - 1.26 V
     - 85 C
     - best case

Results
-------

The table gives each row's worst figure over the corners and trim codes that the row runs.
The source column names what was simulated. "extracted blocks" means the four blocks each
from its own extraction, joined with the routes that the macro's extraction adds, "extracted
macro" the whole drawn macro from one extraction, a block's name that block alone from its
extraction, and "model" the Verilog-A model. Rows marked "project row" are the project's own
additions to the specification, and a stretch row is reported but gates nothing. The locked
rows of the power-up search logic have no figure yet, because the logic is not built, and are
marked so. The run that made the table and every plot below is |run|.

.. include:: datasheet_results.rst

Gain
----

.. image:: datasheet_gain.png
   :width: 100%

The gain from the pins to the output at each corner's best trim code, with the ideal shelf
shifted by the flat gain that the shape error removes (dashed). The shaded band is the 1 to
100 MHz window of the shape error, and the vertical line marks the Nyquist frequency. The
curves are the shape search's traces from |run|.

Shape error against trim code
-----------------------------

.. image:: datasheet_shape_codes.png
   :width: 100%

The shape error from 1 to 100 MHz at every trim code and corner, with the code that the search
kept boxed and the limit dotted. The minimum moves with the passives' corner, which is what
the trim is for. The data are the same traces from |run|.

Noise
-----

.. image:: datasheet_noise.png
   :width: 100%

The output noise density over the gain from the pins V(inp,inn), with the 100 ohm source in
place, at each corner's best trim code. The limit applies at 10 MHz only. The noise bench of
|run| wrote both the density and the gain.

Model against the transistors
-----------------------------

.. image:: datasheet_model.png
   :width: 100%

The gain of the fitted Verilog-A model (solid) and of the transistors (dashed) from 1 MHz to
1 GHz at each corner, with their difference below. The model's parameters come from
simulations of the blocks alone on the extracted core (the input stage, the output node, the Z
node, the two transconductor pairs and the followers) at trim codes 0, 8 and 15. The model
takes the code as a parameter and carries the output node, the Z node and both transconductors
between those fits on a parabola in the root of the VDTA current, and the curves are at the
corner's best code. The whole circuit's gain is compared with the model only up to 30 MHz, as
a check of the fit, so the boost at 100 MHz and the response above are the blocks'
prediction. The model bench of |run|
wrote the curves.

Eye
---

.. image:: datasheet_eye.png
   :width: 100%

The model's output for PRBS7 at 1 Gb/s through the half-order trace, folded over two unit
intervals with the best sampling phase at 1.0 UI, one panel for each corner. The source is a
200 mVppd PWL pattern with 60 ps edges (10 to 90%) behind 2 x 50 ohm, the trace loses 17.4 dB at 500 MHz
with its package pole, and the model drives 50 fF on each output. The model's flat gain is
divided out, so the channel-free eye is 100 mV high. Each panel's title
gives the eye height against the channel-free eye, the eye width, and the linear eye of the
transistors' own .ac gain at the same corner. The eye bench of |run| wrote the folded traces.

Reach and power-down modes
--------------------------

Two static pins, ``reach0`` and ``reach1``, switch rppd segments in parallel with the Z node's
sense resistors, so the shelf's zero and its rise move together while the top of the shelf
stays near 250 to 350 MHz. Reach 0, with both pins at ``vss``, is the shelf of the results
table. Each other reach is held to its own shelf, with the fz and fp of the table below. The
trim search runs again at every reach and corner, so each line is at the code that fits that
reach's shelf best. HD3 is given at code 15 for 200 mVppd at 10 MHz on the pins, because the
flat gain rises as the rise falls. With ``pd`` at ``vdd`` the IP draws only leakage, which is
given at ff_hot, where it is largest. The wake time runs from ``pd`` falling until the
start-up criteria hold again, and the reach settling time from a reach change with the
equalizer running, each the slower of codes 0 and 15.

.. include:: datasheet_modes.rst

.. image:: datasheet_reach.png
   :width: 100%

The gain from the pins at tt at each reach's best trim code, with that reach's ideal shelf
shifted by its own flat gain (dashed), from the shape search of |run|.

Largest input at 300 MHz
------------------------

With no channel the gain from the pins is higher at 300 MHz than at 10 MHz, where the results
table's HD3 row drives 200 mVppd, so the largest input for -36 dBc of third harmonic is given
at 300 MHz as well, at ss_cold and code 15 on the extracted blocks. It is not part of |run|.
It comes from one run of ``make hd3_300m`` (``signoff sim benches/datasheet.toml hd3_300m
--corner ss_cold --at code=15 --at reach=0,1,2,3``), which steps a 300 MHz sine from 50 to
400 mVppd across the pins and interpolates the third harmonic on log amplitude where it first
rises above -36 dBc, with the code of commit e41743d, whose circuit is that of |run|.

.. list-table::
   :header-rows: 1

   * - Reach
     - Largest input at 300 MHz
     - HD3 at 150 mVppd
     - HD3 at 200 mVppd
   * - 0
     - 158.4 mVppd
     - -36.9 dBc
     - -32.2 dBc
   * - 1
     - 159.0 mVppd
     - -37.0 dBc
     - -32.3 dBc
   * - 2
     - 159.9 mVppd
     - -37.0 dBc
     - -32.4 dBc
   * - 3
     - 160.4 mVppd
     - -37.1 dBc
     - -32.4 dBc

The top of the shelf sets the gain at 300 MHz and hardly moves with the reach, so a short
trace, which delivers more of the launched swing, has no more room there. The other corners
were not run.

Layout
------

.. image:: vari_slope_layout.png
   :width: 40%

The drawn macro, 360.99 x 950.46 um inside its Metal5 supply rings (vdd inside, vss outside).
The core's ladder array fills the top, with the core's transistors under it. The buffer and the
bias block sit in the row below, and the input stage at the bottom, centred on the same line as
the core's outputs, so that ``op``/``on`` and ``outp``/``outn`` run as mirrored pairs. The
signal pins ``inp``, ``inn``, ``outp`` and ``outn`` end on the bottom edge in Metal4, and
``ibias``, ``trim0`` to ``trim3``, ``pd``, ``reach0`` and ``reach1`` on the right edge in Metal4.

Generating this datasheet
-------------------------

The results table ``datasheet_results.rst`` and the plots ``datasheet_*.png`` are written by
``python3 -m varislope.datasheet`` from one sign-off run of ``signoff/vari_slope.toml`` and one
of each drawn block's configuration and of ``signoff/vari_slope_macro.toml``, all from the
same CI run. ``make datasheet RUN="<label>"`` runs it on ``build/signoff/vari_slope`` and the
folders of ``vs_core``, ``vs_input``, ``vs_buffer``, ``vs_bias`` and ``vari_slope_macro`` beside
it. The generator stops with an error
when a file that it needs is missing or cannot be read, so a partial run never gives a partial
datasheet. The rest of this note is not generated.
