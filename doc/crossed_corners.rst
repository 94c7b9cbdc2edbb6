Crossed corners
===============

The locked corners pair slow devices with cold, a low supply and high resistors and capacitors, and
fast devices with hot, a high supply and low ones. ``make crossed`` runs each block's shortest bench
at the four crossings of the specification's ranges that those corners leave out
(``benches/crossed.toml``), with the core drawn and extracted (capacitance only). The table is from
one run of that target on commit 11eef63, the design with the steered summer and the degenerated
units, and every figure in it is within its row's limit.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, -20 C, 1.98 V, RC high
     - ff, 85 C, 1.62 V, RC low
     - ss, 85 C, 1.62 V, RC low
     - ff, -20 C, 1.98 V, RC high
   * - ``startup``, slowest line (us)
     - 5.34
     - 3.10
     - 2.58
     - 5.70
   * - ``centres``, lowest / highest centre, largest step (MHz)
     - 7.13 / 61.58, 1.781
     - 9.43 / 82.13, 2.371
     - 9.22 / 81.20, 2.334
     - 7.13 / 61.73, 1.781
   * - ``stability``, least phase margin (deg)
     - 55.7
     - 74.3
     - 84.4
     - 53.2
   * - ``passband``, lowest / highest gain (dB)
     - -0.32 / +0.65
     - -0.91 / -0.35
     - -0.62 / -0.09
     - -0.72 / +0.25
   * - ``depth_low``, depth (dB) and settling (us)
     - 31.98 and 0.18
     - 26.85 and 1.03
     - 35.91 and 0.67
     - 32.53 and 1.21
   * - ``depth_low``, vatt's excursion from cal_done (mV)
     - +2
     - +222
     - +59
     - -46

The settling times of the table are lower bounds, read against the step-limited depth as the
datasheet's are (datasheet, Known limits).

At ff, 85 C, 1.62 V with RC low the loop settles with vatt 222 mV from its start, about half of the
integrator's linear range, because the ratio of the summer's two path gains moves with the corner
(design notes, "Steered summer on a hot 1.62 V supply"). At ss, 85 C, 1.62 V with RC low ``bp``
sits 289 mV under ``vcm``, with under 40 mV of margin on the sinks of ``cmfb`` and on the summer's
band-pass pair, which is left open (``doc/design_review.rst``).

Earlier runs
------------

The run of this target on commit abaa785, before the degenerated units, found two failures. At
ss, 85 C, 1.62 V, RC low the biquad did not resonate: the constant-gm bias gave each unit 0.56 V of
overdrive, its tail left saturation, ``bp`` sat 357 mV under ``vcm`` and codes 0 to 4 had no centre,
so ``centres`` and ``depth_low`` gave no figure. At ff, 85 C, 1.62 V, RC low the ``lp`` common-mode
loop had 40.5 degrees of phase margin at code 31. The degenerated units mend both (design notes,
"Biquad without resonance when hot on a low supply"). In the same run ``depth_low`` at ff, -20 C,
1.98 V, RC high settled in 2.05 us, because the hold lines' edges coupled into the drawn DAC; it
settled in 1.81 us after the links were reordered and settles in 1.21 us in the table above, with
the DAC's hold inverter moved (design notes, "Hold edges in the trim DAC").

The run of commit 50c1806, with the steered summer and the degenerated units before the changes of
the note "Steered summer on a hot 1.62 V supply", gave 20.10 dB for ``depth_low`` at ff, 85 C, 1.62 V,
RC low and 22.60 dB at ss, 85 C, 1.62 V, RC low, and after the first of those changes (commit
f417b10) a lowest passband gain of -1.01 dB at ff, 85 C, 1.62 V, RC low, so those figures led to
the changes above.

The first run of the target (commit 208a507) gave 17.5 and 16.0 dB for ``depth_low`` at the two
fast crossings and 41.5 degrees for the ``bp`` loop at ff, -20 C, 1.98 V, RC high, before the summer,
the integrator's common-mode loop and ``cmfb`` were changed.
