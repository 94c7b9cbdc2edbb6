Loop offset over mismatch at the extreme corners
================================================

``make mismatch`` runs ``depth_small`` on the core's 12 fixed-seed mismatch samples at slow_cold and
fast_hot. Each sample is the drawn core, extracted (capacitance only), biased from ``bias_gm`` at the
corner, and calibrated by the logic through d_cosim. The figures below are from one run of that
target on a clean clone of commit d11e038, whose design is that of the README's results. The gain is the multiplier's K read from the slope of
vatt, and the offsets are referred to the multiplier's product.

.. list-table::
   :header-rows: 1

   * - Corner
     - K (uA/V2)
     - Offset before trim (mV2)
     - Trim codes
     - Offset after trim (mV2)
   * - slow_cold
     - 231 to 414
     - -103.1 to +125.8
     - 26 to 37
     - -12.7 to +3.8
   * - fast_hot
     - 394 to 468
     - -184.9 to +224.4
     - 26 to 37
     - -17.8 to +11.7

The trim codes stay within 26 to 37 of the 64 the DAC has, so the trim range covers the untrimmed
spread with room on both sides. The largest residual is 17.8 mV2, inside the 46.9 mV2 that the
specification's 12 dB row allows for a 20 mV tone. At slow_cold 11 of the 12 residuals are negative,
5.3 mV2 on average, where half-LSB centring should leave them on both sides of zero, and at fast_hot
they average -0.4 mV2. The cause of the bias at slow_cold was not found in this run. An earlier run of
the same target on commit e0920c8, before the core's links were put in a set order, left residuals of
-25.7 to -3.4 mV2 at slow_cold and -30.1 to +6.2 mV2 at fast_hot. The 20 mV depth itself needed the
model, which was not built when this run was made, so the target ended with that row not measured
and make reported an error. ``depth_small`` now runs the model for each sample with
``model/parameters_CORNER.json``, and ``make mismatch`` has not been run again since.
