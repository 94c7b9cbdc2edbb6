Loop offset over mismatch at the extreme corners
================================================

``make mismatch`` runs ``depth_small`` on the core's 12 fixed-seed mismatch samples at slow_cold and
fast_hot. Each sample is the drawn core, extracted (capacitance only), biased from ``bias_gm`` at the
corner, and calibrated by the logic through d_cosim. The figures below are from one run of that
target on a clean clone of commit e0920c8. The gain is the multiplier's K read from the slope of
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
     - 25 to 36
     - -25.7 to -3.4
   * - fast_hot
     - 394 to 468
     - -184.9 to +224.4
     - 26 to 37
     - -30.1 to +6.2

The trim codes stay within 25 to 37 of the 64 the DAC has, so the trim range covers the untrimmed
spread with room on both sides. The largest residual is 30.1 mV2, inside the 46.9 mV2 that the
specification's 12 dB row allows for a 20 mV tone. The residuals at slow_cold are all negative, 13 mV2
on average, where half-LSB centring should leave them on both sides of zero. Sample 2 at slow_cold
ends at code 32 with its whole offset of -23.3 mV2, about one LSB. The cause was not found in this
run. The 20 mV depth itself needs the model, which is not built yet.
