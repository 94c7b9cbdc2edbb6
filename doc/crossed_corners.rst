Crossed corners
===============

The locked corners pair slow devices with cold, a low supply and high resistors and capacitors, and
fast devices with hot, a high supply and low ones. ``make crossed`` runs each block's shortest bench
at the four crossings of the specification's ranges that those corners leave out
(``benches/crossed.toml``). The table is from one run of that target on a clean clone of commit
208a507, with the core drawn and extracted (capacitance only). It ran before the summer's steering
switches were widened, the core's wiring was balanced and the common-mode sense pairs were narrowed,
so only the stability and start-up figures at the fast, cold crossing were run again after that.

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
     - failed: the operating point is the zero-current state (6.35 after the fix)
   * - ``centres``, lowest / highest centre, largest step (MHz)
     - no figure: ngspice had not finished after 30 minutes
     - 8.77 / 80.16, 2.345
     - 3.60 / 70.82, 2.551
     - 7.53 / 66.14, 1.911
   * - ``stability``, least phase margin (deg)
     - 49.0
     - 48.1
     - 54.9
     - 41.5 (47.1 after the sense pairs were narrowed)
   * - ``passband``, lowest / highest gain (dB)
     - +0.19 / +0.48
     - -0.50 / -0.24
     - -0.60 / -0.30
     - -0.57 / -0.18
   * - ``depth_low``, depth (dB) and settling (us)
     - 28.9 and 0.68
     - 17.5 and 0.70
     - failed: notch_on never rose in the record
     - 16.0 and 2.49

What failed:

- At the fast, cold crossing the ``bp`` common-mode loop had 41.5 degrees of phase margin at codes 0
  and 31. The sense pairs of ``cmfb`` were narrowed from 2.4 to 1.6 um, which gives 47.1 degrees
  there and 55.5 degrees or more at the locked corners, at the cost of ``bp`` sitting 97 mV below
  ``vcm`` at slow_cold (tail margin 24 mV on the units that take ``lp``).
- At the same crossing the operating point of the start-up deck settled in the bias core's
  zero-current state (vbn at 0.066 V), while every transient started, so the bench compared the
  lines with a wrong target. The deck now sets a ``.nodeset`` near the biased state, and a rerun of
  ``startup`` alone at that crossing gives 6.35 us.
- ``depth_low`` reached only 17.5 dB (ff, 85 C, 1.62 V) and 16.0 dB (ff, -20 C, 1.98 V), where the
  locked corners give 20 dB or more, and settled in 2.49 us at the fast, cold crossing.
- At ss, 85 C, 1.62 V, RC low the ``depth_low`` record never shows notch_on high, so the calibration
  or the notch request did not complete within the run. The cause was not found.
- At ss, -20 C, 1.98 V, RC high the ``centres`` run did not finish within 30 minutes.

These cases stand in ``signoff/pending`` as the project's own items, and none of them was run again
after the design changes named above except the stability and start-up figures.
