Crossed corners
===============

The locked corners pair slow devices with cold, a low supply and high resistors and capacitors, and
fast devices with hot, a high supply and low ones. ``make crossed`` runs each block's shortest bench
at the four crossings of the specification's ranges that those corners leave out
(``benches/crossed.toml``). The table is from one run of that target on commit abaa785, with the
core drawn and extracted (capacitance only). Two changes came after it: the summer's degeneration
resistor, for which only ``passband`` was run again (the row ``passband`` after the resistor change,
``signoff sim`` on commit 21a8046, about 0.24 dB higher), and two changes to the core's wiring, after
each of which only ``depth_low`` at the fast, cold crossing was run again. The summer's steered
band-pass path came later still, and only ``passband`` was run again for it, at two crossings
(``signoff sim`` on commit 2cbb289). At ff, -20 C, 1.98 V, RC high its lowest gain is 0.01 dB inside
the 1 dB limit. The droop at 264 MHz grew by about 0.2 dB at slow_cold when the summer's dump
devices were made long (``passband`` on commits cbb6eb4 and 2cbb289).

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, -20 C, 1.98 V, RC high
     - ff, 85 C, 1.62 V, RC low
     - ss, 85 C, 1.62 V, RC low
     - ff, -20 C, 1.98 V, RC high
   * - ``startup``, slowest line (us)
     - 5.83
     - 3.20
     - 2.37
     - 6.35
   * - ``centres``, lowest / highest centre, largest step (MHz)
     - 7.21 / 63.25, 1.815
     - 9.00 / 79.74, 2.305
     - no figure: code 0 has no phase crossing
     - 7.55 / 66.22, 1.899
   * - ``stability``, least phase margin (deg)
     - 60.4
     - 40.5, missed
     - 107.1 (biquad not working)
     - 47.1
   * - ``passband``, lowest / highest gain (dB)
     - -0.27 / +0.48
     - -0.65 / -0.23
     - -0.57 / -0.17
     - -1.00 / -0.19
   * - ``depth_low``, depth (dB) and settling (us)
     - 30.3 and 0.48
     - 26.8 and 0.77
     - no figure: no centre for code 0
     - 29.7 and 2.05, missed (28.86 and 0.55 after the wiring changes)
   * - ``passband`` after the resistor change, lowest / highest gain (dB)
     - -0.03 / +0.73
     - -0.42 / +0.00
     - -0.33 / +0.07
     - -0.78 / +0.04
   * - ``passband`` with the steered summer (commit 2cbb289), lowest / highest gain (dB)
     - -0.26 / +0.67
     - not run
     - not run
     - -0.99 / -0.01

What failed in that run
-----------------------

- At ss, 85 C, 1.62 V, RC low the biquad does not work. The constant-gm bias raises the current as
  the mobility falls and the resistors run low, so each unit carries 30 uA (12 uA at slow_cold) with
  0.56 V of overdrive on its 0.6/1 um input pair, and ``vcm`` sits at 1.418 V, 0.2 V under the
  supply. The units' tails are in triode, ``bp`` stays 357 mV under ``vcm`` with its common-mode
  loop at the end of its range, and the band-pass response has no phase crossing at codes 0 to 4
  (at code 8 its phase crosses zero at 9.6 MHz while its peak sits at 26.7 MHz). ``centres`` and
  ``depth_low`` stop without a figure. Mending this needs gm units and a bias replica of larger W/L,
  so that the overdrive at 1.62 V and 85 C leaves room for the tail and the loads, and every code
  centre would move with them. The degenerated units below mend it.
- At ff, 85 C, 1.62 V, RC low the ``lp`` common-mode loop has 40.5 degrees of phase margin at code
  31, with a unity-gain frequency of 18 MHz. The units' tails are in triode there too (0.25 V
  against 0.32 V of saturation voltage). Sense pairs of 2.4 um in the ``lp`` loop's ``cmfb`` alone
  give 45.7 degrees there, but the same change takes the ``lp`` loop at code 31 from 55.5 to 50.1
  degrees at fast_hot and from 63.3 to 55.8 at tt, so it was not made. The degenerated units below
  mend it.
- At ff, -20 C, 1.98 V, RC high ``depth_low`` reached 29.7 dB but settled in 2.05 us. The output
  fell within 0.2 us of cal_done, then the in-phase part of the residual drifted from -0.023 to
  -0.060 and back to +0.012 of the tone over 2.8 us. The schematic core settles in 0.16 us there.
  The cause was the hold lines' edges coupling into the drawn DAC, chiefly the DAC's own dac_holdb
  into the source of its p-side output cascode (design notes, "Hold edges in the trim DAC"). With
  the links below the stacks reordered ``depth_low`` there read 30.21 dB and 1.81 us (``signoff
  sim`` on commit 50adca2). With the DAC's hold inverter moved beside its hold switches, so that no
  hold line reaches the DAC's stack, it reads 28.86 dB and settles in 0.55 us (``signoff sim`` on
  commit 6d7751f).

After the degenerated units
---------------------------

The units and the bias core were then given degenerated pairs of four times the W/L (design notes,
"Biquad without resonance when hot on a low supply"). Only the benches that this change bears on were
run again, at the two hot crossings, one at a time with ``signoff sim`` (schematic blocks, and the
extracted core where a bench holds the core):

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 85 C, 1.62 V, RC low
     - ss, 85 C, 1.62 V, RC low
   * - ``centres``, lowest / highest centre, largest step (MHz)
     - not run
     - 9.305 / 81.862, 2.357 (commit aab6f0e)
   * - ``stability``, least phase margin (deg)
     - 72.9 (commit aab6f0e)
     - 83.9 (commit aab6f0e)
   * - ``depth_low``, depth (dB) and settling (us)
     - not run
     - 36.04 and 0.54 (commit d822df1)
   * - ``passband``, lowest / highest gain (dB)
     - not run
     - -0.54 / -0.12 (commit d822df1)
   * - ``startup``, slowest line (us)
     - not run
     - 2.59 (commit 519d94f)

At ff, -20 C, 1.98 V, RC high ``stability`` reads 52.4 degrees least (commit 519d94f), against 47.1
in the table above, and at ss, -20 C, 1.98 V, RC high 55.1 degrees (commit cc99f02), against 60.4. ``make crossed`` has not been run whole since, so the benches marked not run, and
the other benches at the two cold crossings, still hold the figures of the table above, which came
from the earlier design.

Earlier runs
------------

The first run of the target (commit 208a507) gave 17.5 and 16.0 dB for ``depth_low`` at the two
fast crossings and 41.5 degrees for the ``bp`` loop at ff, -20 C, 1.98 V, RC high. The summer,
the integrator's common-mode loop and ``cmfb`` were changed between the two runs (see the design
notes), and no run separates their effects. In that run ``centres`` at ss, -20 C, 1.98 V, RC high did not finish
within 30 minutes, before the comparator's latch had its starting values, and it now finishes.
