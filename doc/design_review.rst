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
