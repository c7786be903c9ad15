Crossings
=========

The locked corners pair slow transistors with the low supply, cold and worst-case passives,
and fast transistors with the high supply, heat and best-case passives. The specification's
ranges also allow the mixed cases, so we ran each block's shortest benches (``shape``,
``cmfb``, ``dmloop``, ``startup``, ``hd3`` and ``headroom``) once at six crossings. The
last run was on the extraction of every block, joined with the routes from the drawn macro's
extraction; the earlier runs named below were on the extracted core with the other blocks as
schematics:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - ss_low_cold_typical_passives
     - ss
     - 1.14 V
     - 0 C
     - typical
   * - ff_low_hot
     - ff
     - 1.14 V
     - 85 C
     - best case
   * - ss_cold_best_passives
     - ss
     - 1.14 V
     - 0 C
     - best case
   * - ff_hot_worst_passives
     - ff
     - 1.26 V
     - 85 C
     - worst case
   * - ss_hot_best_passives
     - ss
     - 1.14 V
     - 85 C
     - best case
   * - tt_low_hot
     - tt
     - 1.14 V
     - 85 C
     - typical

The corners are in ``benches/crossings.toml``, which includes the project's configuration, and
``make crossings`` runs them. It took 12 minutes on 8 cores on every block's extraction and
is not part of CI. The
last two crossings were added with the fourth locked corner, ss_hot.

What the crossings found
------------------------

- The first run, on the schematic, showed the Z common mode 10 to 18 mV low at ff_low_hot
  and code 15, which failed the start-up row's 10 mV band. The cmz diode's drain resistor and
  a wider fixed Z load mended it (design failure notes, "Z common mode across the trim
  range"). The crossings judge the common modes through the start-up row's 10 mV band, which
  every crossing meets. The ``cm_hold`` row itself runs at the locked corners only.
- On the extracted core the Nyquist gap at ff_low_hot was 1.53 dB, over the project's 1.5 dB.
  Followers of 20 um2 instead of 24 um2 brought it to 1.47 dB. This case is now the project
  row ``nyquist_gap_low_supply`` (ff_hot at 1.14 V), so CI runs it on every landing.
- The next run took that row to every crossing and found 1.57 dB with ff transistors,
  worst-case passives, 1.14 V and 85 C. Smaller output CMFB loads brought it to 1.48 dB, at
  the cost of 3 dB of HD3 margin (design failure notes, "Nyquist gap at the fast, low-supply
  crossing").

- With the Z stack repaired for ss_hot, the first crossing run found the cmz diode at 35.4 mV
  above VDsat at ff_hot_worst_passives and the Z loads at 48.8 mV at ff_low_hot, against the
  50 mV of ``z_headroom``. A shorter XRCZ mended the first. The second moves with the Z common
  mode, which ss_hot wants no lower, so it stays short and is listed (design failure notes,
  "Z stack headroom").

- The headroom bench then gained 300 kHz and 1 MHz and both CMFB amplifiers, and the Z stack
  and the output CMFB amplifier were re-sized for ss_hot (design failure notes, "Output CMFB
  amplifier out of range at ss_hot" and "Z stack at 300 kHz and 1 MHz"). The lighter gmS
  degeneration swings Z less, so ``z_headroom`` at ff_low_hot now reads 68.9 mV, where it read
  49.5 mV, and ``z_headroom_lf`` reads 55.7 mV there, the least over the crossings.

- On the extraction of every block with the macro's routes, ``z_headroom_lf`` reads 55.5 mV
  at ff_low_hot, the least over the crossings, ``z_headroom`` 59.9 mV at
  ff_hot_worst_passives, and the Nyquist gap 0.62 dB at worst (ss_hot_best_passives), inside
  the 1.2 dB that the drawn macro is held to. With the followers then widened for the offset
  (56u x 0.5u, design failure notes) the run was made again: the gap reads 0.72 dB at worst
  there, and the headroom figures are unchanged.

The table below is the last run, made on the drawn blocks of the commit it names; the
uncommitted changes that it notes were to ``README.md`` alone. Its status
column says "configured" where signoff ran the netlists that the configuration names, which
are every block's extraction. Every row is met at every crossing.

.. include:: crossings_table.rst
