pohtra datasheet
================

Description
-----------

pohtra is a tunable notch filter for the I/Q baseband of a multi-band OFDM ultra-wideband receiver,
on SKY130 at 1.8 V. It removes one narrowband interferer that lies between 12 and 56 MHz after
downconversion, and passes the rest of the 264 MHz baseband within 1 dB. The receiver places two
identical channels, one on I and one on Q, between its low-pass filter and its VGA, each with its
own copy of the logic, because each channel trims its own offset.

Each channel subtracts a band-pass copy of its input from the input itself. The band-pass path is a
fully differential OTA-C biquad with Q near 0.8, tuned by a 5-bit thermometer bank of unit
transconductors to 32 centres about 2 MHz apart. An analog LMS loop multiplies the band-pass copy by
the residue at the output and integrates the product onto the gain control (vatt) of the subtracting
transconductor, so the residue settles where it no longer correlates with the copy. At start-up a
successive-approximation search trims the loop's own offset to within half an LSB with a 6-bit
current DAC and a StrongARM comparator, because on weak interferers that offset, not the loop gain,
sets the depth.

Block diagram
-------------

::

    in_p/in_n --[incouple]-- vi --+---------------------------------> [summer] --> out_p/out_n
     100 ohm     AC coupling       |                                      ^   ^
                                   +--> [biquad] ------------ bp ---------+   | vatt
                                         4 base + 31 switched slices          |
                                   bp --+--> [multiplier] --> [integrator] ---+
                                  out --+      cal_zero        C_int, reset, hold
                                                   ^                |
                                      [trim_dac] --+                +--> [comparator] --> cmp_out
      [bias_gm] constant-gm on res_high_po, start-up path, references
      [pohtra_ctrl] SystemVerilog: code decode, calibration SAR, notch sequencing

The multiplier, integrator, trim DAC and comparator form the core, ``lms_core``, which is drawn in
Magic. Its layout is shown under Plots.

Pins
----

Analog channel, ``pohtra`` (one for each of I and Q):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in_p, in_n
     - input
     - Signal and interferer from a 100 ohm differential source, AC-coupled inside
   * - out_p, out_n
     - output
     - Notch output into the next stage, 0.25 pF on each side
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - therm[30:0]
     - input
     - Thermometer lines, slice k on while the code is above k
   * - trim[5:0], trim_half
     - input
     - Trim DAC code (offset binary, 100000 is zero) and the half-LSB cell used during the search
   * - cal_zero
     - input
     - Shorts both multiplier inputs during calibration
   * - int_reset
     - input
     - Shorts the integrating capacitor
   * - lms_hold
     - input
     - Steers the multiplier's and the DAC's currents away from the integrator, so vatt is held
   * - notch_on
     - input
     - Enables the band-pass path of the summer
   * - cmp_clk, cmp_out
     - input, output
     - Comparator strobe and decision

Logic, ``pohtra_ctrl``, on the receiver's 33 MHz clock (528 MHz / 16):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 33 MHz receiver clock
   * - rst_n
     - input
     - Asynchronous assert, synchronous release through two flip-flops
   * - code[4:0]
     - input
     - Tuning code, taken when two successive samples agree
   * - notch_req
     - input
     - The receiver asks for the notch
   * - cal_req
     - input
     - A rising edge repeats the calibration, for example after a code change
   * - cmp_out
     - input
     - Comparator decision
   * - therm, trim, trim_half, cal_zero, int_reset, lms_hold, notch_on, cmp_clk
     - output
     - To ``pohtra``, each straight from a flip-flop
   * - cal_done
     - output
     - Calibration finished, trim held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Source
     - 100 ohm differential, common mode set inside
   * - Load
     - 0.25 pF on each output (the next stage)
   * - Interferer
     - 20 to 100 mV peak at the source for the characteristics below, 12 to 56 MHz
   * - Clock
     - 33 MHz, from the receiver

Calibration and notch sequencing
--------------------------------

Calibration starts 660 clocks (20 us) after rst_n is released, so that the bias has settled, and
again on each rising edge of cal_req. During it cal_zero and trim_half are high, notch_on is low and
the trim starts at 100000. Each bit, from the top, is tested in 76 clocks: 8 with the integrator in
reset, 66 with the multiplier's and the DAC's currents on it (2 us), one strobe and one clock to read
the decision. The search takes 456 clocks. trim_half then falls with cal_zero, int_reset is held for
48 more clocks so that any product left on the multiplier's coupling capacitors by an interferer
present during the search decays, and cal_done rises. A whole calibration takes 504 clocks
(15.3 us). An interferer may be present throughout, because cal_zero shorts both multiplier inputs
behind their coupling capacitors while the data path stays connected.

After calibration notch_on follows notch_req. When notch_req rises, notch_on rises on the second
clock and lms_hold is released two clocks later, and when it falls, lms_hold rises first and
notch_on falls one clock later, so vatt holds between interfered symbols. The loop starts each time
from the value that vatt held. A new code reaches the slices on the second clock after it is
presented, and the receiver may raise cal_req after a code change to repeat the calibration.

Electrical characteristics
--------------------------

Every figure comes from the CI run of commit cb40d6c (``.ci/run`` on a clean clone, 8 cores), except
the zero-step and model depths, which come from ``model_check`` in the same run, and the third
harmonic, read from that run's ``notch`` record. The source column says what was simulated: T for
transistor schematics of the channel's blocks, X for the drawn core's extracted netlist
(capacitance only) in place of its schematic, M for the Verilog-A model. The corners are those of
the specification: tt (27 C, 1.8 V), slow_cold (ss, -20 C, 1.62 V, resistors and capacitors high)
and fast_hot (ff, 85 C, 1.98 V, resistors and capacitors low). A blank corner was not run there, and
the transient depths are lower bounds set by the simulator's step (Known limits).

.. list-table::
   :header-rows: 1
   :widths: 26 30 10 10 10 8 6

   * - Characteristic
     - Conditions
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - Depth at the centre of code 15
     - 100 mV peak, after calibration
     - 30.09
     - 28.22
     - 32.11
     - dB
     - T
   * - Depth at the centre of code 0
     - 100 mV peak, after calibration
     - 31.92
     - 29.87
     - 34.58
     - dB
     - T, X
   * - Depth at the centre of code 31
     - 100 mV peak, tone present through calibration
     - 27.94
     - 26.21
     - 29.80
     - dB
     - T, X
   * - Depth midway between codes 0 and 1
     - 100 mV peak, worse of the two codes
     - 13.88
     - 13.46
     - 14.72
     - dB
     - T, X
   * - Depth at the centre of code 15, zero step
     - 100 mV peak, extrapolated from two steps
     - 37.05
     - 33.43
     - 40.51
     - dB
     - T, X
   * - Depth at the centre of code 15, model
     - 100 mV peak
     - 36.64
     - 32.52
     - 40.75
     - dB
     - M
   * - Depth of a 20 mV tone
     - 12 mismatch samples, after calibration, least
     - 23.50
     - 
     - 
     - dB
     - M, X
   * - Depth of a 20 mV tone, core alone
     - as above, bias pins held at bias_gm's levels
     - 21.15
     - 
     - 
     - dB
     - M, X
   * - Settling to within 1 dB of final depth
     - code 0, 100 mV, from cal_done
     - 0.43
     - 0.41
     - 0.53
     - us
     - T, X
   * - Settling to within 1 dB of final depth
     - code 31, 100 mV, from cal_done
     - 0.53
     - 0.60
     - 0.41
     - us
     - T, X
   * - vatt excursion from cal_done
     - code 31, 100 mV
     - -113
     - -105
     - -103
     - mV
     - T, X
   * - Lowest code centre
     - code 0
     - 8.17
     - 6.55
     - 10.02
     - MHz
     - T, X
   * - Highest code centre
     - code 31
     - 71.65
     - 57.47
     - 87.81
     - MHz
     - T, X
   * - Largest step between centres
     - 
     - 2.055
     - 1.646
     - 2.523
     - MHz
     - T, X
   * - Passband gain, lowest
     - notch off, 1 to 264 MHz, codes 0 and 31
     - -0.16
     - -0.36
     - -0.07
     - dB
     - T, X
   * - Passband gain, highest
     - notch off, 1 to 264 MHz, codes 0 and 31
     - +0.41
     - +0.39
     - +0.35
     - dB
     - T, X
   * - Supply current
     - code 31, loop settled on a tone
     - 6.56
     - 
     - 
     - mA
     - T, X
   * - Bias start-up
     - slowest line, 100 ns and 2 us ramps and a held start
     - 4.66
     - 5.29
     - 3.69
     - us
     - T, X
   * - Least phase margin
     - every common-mode and feedback loop, codes 0 and 31
     - 62.5
     - 63.8
     - 55.5
     - deg
     - T
   * - Loop offset before trim
     - 12 mismatch samples
     - -129.7 to +160.1
     - 
     - 
     - mV2
     - T, X
   * - Loop offset after trim
     - 12 mismatch samples
     - -7.5 to +9.6
     - 
     - 
     - mV2
     - T, X
   * - Output noise over the notch-off gain
     - 1 to 80 MHz, .noise estimate
     - 25.5
     - 25.4
     - 26.7
     - nV/rtHz
     - T, X
   * - Input-referred noise, ngspice definition
     - 1 to 80 MHz, .noise estimate
     - 271
     - 206
     - 281
     - nV/rtHz
     - T, X
   * - Third harmonic with the loop settled
     - code 15, 100 mV, below the input tone
     - -32.1
     - 
     - 
     - dBc
     - T, X

Plots
-----

The plots are written by ``make plots`` (``pohtra/plots.py`` and ``pohtra/spectrum.py``) from the
run folders of the CI run of commit cb40d6c, except the depth against frequency, which comes from
``make model_frequency`` at tt on commit af9322b, and the layout, which ``make layout`` draws.

.. figure:: notch_spectrum_tt.png

   Output spectrum at tt, code 15, 100 mV, with the notch disabled and with the loop settled
   (transistors, extracted core).

.. figure:: depth_frequency.png

   Depth of a 100 mV tone against its frequency on codes 15 and 16 at tt (model).

.. figure:: centres.png

   The 32 code centres at the three corners (transistors, extracted core).

.. figure:: settling_top_code.png

   Settling envelope and vatt after calibration at the top code, tt, with the tone present through
   calibration (transistors, extracted core).

.. figure:: passband.png

   Passband with the notch disabled at codes 0 and 31 over the three corners (transistors, extracted
   core).

.. figure:: lms_core_layout.png

   The drawn core, 407 by 471 um (191,730 um2).

Known limits
------------

The figures of the electrical characteristics hold at the three corners of the table. The
following limits are known, and each is listed where it is tracked.

- At ss, 85 C, 1.62 V with resistors and capacitors at their low corner the biquad of commit abaa785
  did not resonate, and at ff, 85 C, 1.62 V with them low its ``lp`` common-mode loop had 40.5
  degrees of phase margin, against 45 (``make crossed`` on that commit). The degenerated units of
  commit aab6f0e mend both: each bench of ``make crossed`` at the first crossing and ``stability`` at
  the second meet their rows when run one at a time (``doc/crossed_corners.rst``), but ``make
  crossed`` has not been run whole on them, and both items stay in ``signoff/pending`` until it is.
- The comparator of the drawn core decides at +28 to +30 mV of vatt at tt, where its schematic
  decides within 2 mV, because cmp_clk couples into cmp_xp and cmp_op more than into their partners.
  The offset holds the trim about 0.4 of a code high, so the trimmed loop offset sits on the positive
  side: 0.90 to 20.83 mV2 over the 12 samples of ``depth_small`` at tt, with 17.63 to 34.76 dB for the
  weak tone (``signoff sim`` on commit 6d7751f; design notes, "Comparator offset of the drawn core").
- With the loop settled on a 100 mV tone at the centre of code 15, the output's third harmonic is
  50.1, 46.2 and 52.2 dB under the input tone at tt, slow_cold and fast_hot (``notch.h3_dbc``,
  ``signoff sim`` on commit 2cbb289, schematic blocks and extracted core). It is made by the summer's
  degenerated band-pass pair, and no row of the specification bounds it.
- The loop's gain falls with the square of the interferer's amplitude. The model gives 19.4 dB of
  depth at 5 mV and 27.1 dB at 10 mV at the centre of code 15 at tt, against 37.1 dB at 20 mV
  (``model/README.md``).
- An interferer midway between two centres is notched less: 13.9 dB between codes 0 and 1 at tt on
  the transistors, and 25.3 dB on code 15 and 32.8 dB on code 16 between those codes in the model.
- The transient depths of the table are lower bounds. ngspice's trapezoidal rule, at the step of a
  sixteenth of the tone period that the benches use, puts about 1.2 degrees of numerical phase on
  the band-pass copy, which limits the settled depth near 30 to 34 dB. At the centre of code 15 at
  tt the channel reads 29.3 dB at that step and 37.1 dB extrapolated to a zero step
  (``model_check``, design notes).

Behavioural model
-----------------

``model/pohtra_model.va`` is a Verilog-A model of one channel for OpenVAF, with the channel's pins,
that runs in ngspice under the same harness and logic as the transistors. Its parameters come from
block runs at the corner (``pohtra.model.block_parameters``), and ``model/README.md`` gives its
equations, the block run behind each parameter and its agreement with the transistors. The model
gives the records that are too long for CI: depth against frequency and amplitude, and the whole
calibration with an interferer present.
