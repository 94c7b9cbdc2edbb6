Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. A second review of the plan followed. Each case below held for the plan
as reviewed. The fix is the one built here, and the last column names the bench or test that covers
it. A bench named there runs in CI at every corner unless the table says otherwise. Figures in the
table are from the schematic: compression from ``signoff sim`` of ``gm_unit`` at the three corners,
the LSB and K from the core's design bench ``lms_core_check`` run by hand at each corner.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A 100 mV tone compresses the gm of every unit by 5 to 8 %, moving the large-signal centre and
       leaving 15 to 19 dB of depth.
     - serious
     - Input pairs at W/L = 0.6/1, near gm/Id 6. Compression at 100 mV is 0.55 % at tt and 1.1 % at
       slow_cold.
     - ``gm_unit``; ``notch``, ``depth_low``, ``depth_top``, ``depth_mid``
   * - A tone present during calibration leaks into both multiplier ports and is trimmed as offset.
     - serious
     - ``cal_zero`` shorts both multiplier inputs at their gates, behind the coupling capacitors.
     - ``notch`` and ``depth_top`` keep the tone on through calibration.
   * - The top centre at slow_cold has under 1 % of margin, and gate capacitance that grows with the
       code lowers it further.
     - serious
     - Kept open in part: the units are switched at their tails to save simulation time, so the
       steps shrink by 5 % across the codes. The capacitors are sized on the measured centres.
     - ``centres`` (margins under 0.1 %, see the design notes)
   * - The SAR leaves its residual within one LSB on one side of the threshold, not half an LSB.
     - serious
     - A half-LSB cell lowers the integrator current during the search only.
     - ``logic_bench`` (residual within half an LSB for 20 offsets of both signs); ``depth_small``
   * - Settling within 1 dB of a deep final depth takes 6.35 time constants, over 2 us.
     - serious
     - Loop gain set by a multiplier K of 520 uA/V2 (tt) and a steep summer gain control.
     - ``depth_low`` and ``depth_top``, figure ``settle_us``
   * - The passband at 264 MHz rolls off by 0.4 dB at slow_cold with a 500 ohm load resistor.
     - serious
     - Summer loads of 330 ohm.
     - ``passband``
   * - The SAR starts at the release of rst_n, possibly before the bias has settled.
     - serious
     - Calibration starts 660 clocks (20 us) after the release.
     - ``notch`` starts from a supply ramp; ``startup``; ``logic_bench`` checks the delay
   * - notch_on and lms_hold change on the same clock edge, and the turn-on of the band-pass path
       kicks vatt.
     - moderate
     - notch_on rises two clocks before lms_hold is released, and lms_hold rises one clock before
       notch_on falls.
     - ``logic_bench`` (both edges, and 40 gated symbols of 312.5 ns in 937.5 ns)
   * - The budget table overstates three depths, so the 30 dB stretch row was missed on paper.
     - moderate
     - Depth midway is taken on the worse of codes 0 and 1.
     - ``depth_mid``; stretch row ``depth_typical_stretch``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A tone present during calibration leaves a false product on the multiplier's coupling
       capacitors when cal_zero falls, which drives vatt to its limit as the loop starts.
     - serious
     - cal_zero falls with int_reset still high, and int_reset is held 48 more clocks (1.45 us). The
       multiplier's slower coupling corner is 0.46 MHz at slow_cold (the ``out`` side, read from an
       ``.ac`` run of the channel), so the wait covers 4.2 of its time constants.
     - ``logic_bench`` checks the order and the 48-clock wait; ``notch`` and ``depth_top`` keep the
       tone on through calibration, and ``depth_low`` has it on when cal_zero falls
   * - The trim DAC's LSB, taken from the constant-gm bias, goes as 1/(mobility R)^2 against a K that
       goes as mobility, so one LSB size cannot hold the offset budget and the trim range at once.
     - serious
     - The DAC reference is the output of a replica of the multiplier with fixed DC inputs, so the
       LSB follows K. The LSB is 20.5, 25.8 and 30.3 mV2 at slow_cold, tt and fast_hot.
     - ``lms_core_check`` (a design bench, run by hand at each corner); ``depth_small`` at tt

Review of the first cut
-----------------------

The first whole channel was reviewed after its first CI run, from its netlists, benches and transient
records. The cases below held for that cut. Figures in the fix column are from ``signoff sim`` runs of
the bench named, on the schematic, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The start-up row could not fail: the final value came from the record itself, and the bias
       lines carried stand-in loads far lighter than the channel's.
     - serious
     - The bench ramps the whole channel (100 ns and 2 us) and also starts it with the supply up and
       the bias core held in its zero-current state. Every bias line is held to the operating point
       of the same deck, and the start-up node must end low. The planted fault that leaves out the
       start-up device passes both ramps but fails the held start (the start-up node ends at 1.8 V).
     - ``startup`` at every corner; the fault ``bias_no_startup``
   * - The top centre at slow_cold had 0.036 % of margin, and the multiplier's coupling MIMs put their
       bottom plates on ``bp``.
     - serious
     - The coupling MIMs are flipped, bottom plates on the gates. Switched MOS capacitors in each slice
       load keep the capacitance of ``bp`` and ``lp`` the same at every code, which made the code steps
       equal and raised the ratio of the top centre to the largest step by 2.4 %. The integrating
       capacitors were resized for equal margins.
     - ``centres`` at every corner, with the extracted core
   * - The drawn cells held 61 MIM wire-load estimates under the generator's 2 um minimum.
     - serious
     - The four core cells hold devices only. The drawn core's extraction gives its wiring, and the
       estimates between blocks stay as plain capacitors in ``pohtra``.
     - LVS of ``lms_core``
   * - With the notch disabled a 100 mV tone left the output at +1.25 dB (slow_cold) and -1.79 dB
       (fast_hot), because the vi path's gain was gm times RL.
     - serious
     - The vi pair runs in moderate inversion with a degeneration resistor of the load's own poly, so
       its gain is a resistor ratio whose 1/gm share follows the sheet resistance. A small zero across
       the degeneration leaves the vi path with nearly the band-pass path's lag, so the top code's
       null is not lost to phase (design notes). Passband -0.36 to +0.41 dB at the three corners, .ac
       and 100 mV tones alike (CI run of d11e038).
     - ``passband`` (.ac and tones at 1, 10, 50, 150 and 264 MHz) at every corner and at the crossed
       corners
   * - At slow_cold the integrator's common-mode loop held vatt's common mode 220 mV below its
       reference and then jumped, and the summer's gain-control tail sat in triode, so vatt wandered
       and neither settling row could be measured.
     - serious
     - The integrator's common-mode loop is proportional plus integral, with the integral path held
       with the loop, and holds vatt's common mode within 15 mV of its reference at every corner. The
       summer's gain control is folded onto PMOS mirrors, so its tails have 0.12 V or more above
       saturation over the whole vatt range.
     - ``notch``, ``depth_low``, ``depth_top`` at every corner; the integrator's loop in ``stability``
   * - The biquad's common-mode loops had 8 to 10 dB of gain, so ``bp`` sat 143 mV below ``vcm`` at
       slow_cold and the damping and resonator tails were at the edge of triode.
     - moderate
     - Wider sense pairs in ``cmfb`` and long loads of low output conductance give the common-mode
       loops 28 to 34 dB of gain. At slow_cold ``bp`` sits 79 mV and ``lp`` 91 mV below ``vcm``, and
       the unit tails have 40 mV or more above saturation.
     - ``stability``, ``centres`` at slow_cold
   * - The core benches biased ``lms_core`` with fixed currents and voltages.
     - moderate
     - ``depth_small`` and ``lms_core_check`` bias the core from ``bias_gm`` at the corner. Since
       commit 87571e1 the core's own configuration holds the core's bias pins at the current and
       levels that ``bias_gm`` gives it at each corner (``make core_bias``), so that its row is judged
       on the drawn core alone, and the channel's configuration keeps ``bias_gm``.
     - ``depth_small``
   * - The noise figure was ngspice's input-referred density through the notched gain.
     - moderate
     - The ``noise`` bench also prints ``vn_output_nv``, the output noise over the gain with the notch
       disabled. The row is unchanged.
     - ``noise``
   * - The whole CI run took 56 minutes on 8 cores, too long for a 2-core machine.
     - serious
     - The depth benches start from an operating point with a 3 us start delay, the step is held to a
       sixteenth of the tone period only while the tone is on, and the receiver clock is a sine. The
       CI run of commit d11e038 took 26.4 minutes and 177.8 minutes of tool processor time on a
       clean clone (an earlier run of the same design took 33.5 and 225.6).
     - The CI run's own wall and simulation times, printed at its end; ``make step_check``

Review of the changed design
----------------------------

The changes above (summer, integrator, slice loads and ``cmfb``, the logic's wait, the benches and
the drawn core) were reviewed once more by a reviewer who had no part in them and read the
specification, the locked limits and the design as committed from 8d3f0da on. The reviewer ran operating
points, a DC sweep of vatt and an ``.ac`` run of the channel on the schematic, and read the
``depth_small`` record of the extracted core. No transient bench was run for the review.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The extracted core calibrated to trim code 36 and left 113 mV2 of loop offset at tt, because
       the comparator's internal nodes carried 76.6 and 68.6 fF of wiring. That leaves 4.3 dB for a
       20 mV tone against the 12 dB row.
     - serious
     - The comparator's node pairs are wired as balanced couples, within 0.62 fF of each other. The
       extracted core now calibrates to code 32 with 0.017 mV2 left (tt, nominal sample), and its
       loop gain rose from 55 % to 71 % of the schematic's.
     - ``depth_small`` on the extracted core, 12 samples at tt in CI, and at slow_cold and fast_hot
       by ``make mismatch``
   * - At slow_cold the summer's gain-control mirror (M23) left saturation for vatt below -0.1 V,
       where the loop settles, so the band-pass gain range fell to 0.75 to 1.37 and the loop slowed.
     - moderate
     - The steering switches M25 and M26 are four times wider with their bodies on their sources, so
       the mirror's output sits lower. M23 now has 113 mV or more above saturation over vatt from
       -0.4 to +0.4 V at slow_cold (DC sweep of the summer in the channel), and the band-pass gm
       spans 0.50 to 1.38 of its value at vatt = 0.
     - ``depth_low`` and ``depth_top`` settling at slow_cold
   * - The start-up bench held the gate voltages of vbn, isum and ilms to 2 %, which passes a current
       15 to 19 % low at slow_cold.
     - moderate
     - The bench also holds the bias core's current, read as the voltage on its resistor, to 2 % of
       the operating point, and every mirrored line follows that current.
     - ``startup`` at every corner

Review of the drawn design
--------------------------

The design as landed with the drawn core was reviewed once more, from its cells, levels, benches and
layout script, with the placement procedure run alone, the core's GDS measured and one transient of
the channel at tt. The cases below held for that design. Figures in the fix column name their runs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - CI's cost depends on the machine: 26.4 and 177.8 processor-minutes on one 8-core machine and
       36.2 and 247.9 on another, before the model, ``model_check`` and the logic flow were added.
     - serious
     - Met on this machine. ``notch`` starts its tone 1 us before cal_zero falls, the depth benches
       start from a 1.45 us delay, ``depth_mid`` holds each code for 1.8 us, ``centres`` sweeps near
       each code, ``current`` and ``noise`` settle for 2 and 2.5 us, the start-up ramps end at 2.5 us,
       and the core's calibration starts after 16 clocks. These left the CI runs of commits 2de30a9
       and aed4526 at 35.2 and 31.8 minutes and 213.0 and 195.1 processor-minutes. The transient
       benches then merged the biquad's parallel slices by their enables (``notch`` 30.054 against
       30.087 dB at tt in 37 % of the time), and the two configurations run at once. The CI run of
       commit cb40d6c took 22.9 minutes and 132.8 processor-minutes. On a machine 37 % slower, as
       the one above, that would be about 31 minutes and 182 processor-minutes.
     - The CI run's own printed times; ``make step_check``; the tests of the slice merge
   * - With the loop settled, the output's third harmonic is 27 dB above its level with the notch
       disabled, from the summer's undegenerated band-pass pair.
     - serious
     - The band-pass pair is degenerated (146 ohm between split tails) and its gain is set by steering
       its current between the outputs and a dump that feeds both outputs equally. The settled third
       harmonic is 50.1, 46.2 and 52.2 dB under the input tone at tt, slow_cold and fast_hot
       (``signoff sim`` of ``notch`` on commit 2cbb289), where it was 32.1 dB under at tt.
     - ``notch.h3_dbc`` and the depth benches' ``h3_dbc``, printed at every corner
   * - At ss, 85 C, 1.62 V with resistors and capacitors low the biquad stops resonating, because the
       units' tails leave saturation.
     - serious
     - Open, listed in ``signoff/pending`` as ``crossed_hot_low_supply``.
     - ``make crossed``
   * - ``pair_row`` places count-1 rows interdigitated, not in common centroid, and the core is
       sparse (0.192 mm2).
     - moderate
     - Open. The core is redrawn in later work.
     - None yet
   * - The settling rows and the midway row pass with a frozen loop, because the integrator starts
       within about 10 % of its settled gain.
     - moderate
     - The depth benches print ``vatt_excursion_mv``, vatt's change from cal_done to the settled
       window, and the datasheet shows the settling envelope. In the CI run of commit 2de30a9 it reads -52 to -113 mV over the four benches and three
       corners.
     - ``notch``, ``depth_low``, ``depth_top``, ``depth_mid``
   * - The plan's depth laws miss the multiplier's pole, the summer's path phase, compression, the
       integrator's finite gain and the extracted core's loop gain, so a model built on them misses
       the transistors by about 8 dB at slow_cold.
     - serious
     - The Verilog-A model carries each term with its parameter from block runs at the corner, and
       ``model_check`` compares it with a channel transient at the centre of code 15, both
       extrapolated to a zero time step. In the CI run of commit 2de30a9 the two differ by 0.41, 0.91 and 0.24 dB at tt, slow_cold and
       fast_hot. The 20 mV depth on each mismatch sample (``depth_small``) runs the same model.
     - ``model_check`` at every corner
   * - Every leaf schematic is a grid of devices with labels and no wires.
     - moderate
     - Open. The cells are redrawn in later work.
     - None yet
