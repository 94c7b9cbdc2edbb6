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
presented, and the receiver may raise cal_req after a code change to repeat the calibration. The
trim nulls the loop offset at the temperature and supply of the calibration. The offset moves with
both, so the receiver raises cal_req whenever either has moved since the last calibration.

Electrical characteristics
--------------------------

Every figure comes from the CI run of commit 57f73c6 (``.ci/run`` on a clean clone, 8 cores). The
zero-step and model depths come from ``model_check`` in the same run, and the third harmonic from its
``notch`` bench (``notch.h3_dbc``). The source column says what was simulated: T for
transistor schematics of the channel's blocks, X for the drawn core's extracted netlist
(capacitance only) in place of its schematic, M for the Verilog-A model. The corners are those of
the specification: tt (27 C, 1.8 V), slow_cold (ss, -20 C, 1.62 V, resistors and capacitors high)
and fast_hot (ff, 85 C, 1.98 V, resistors and capacitors low). A blank corner was not run there.
The transient depths are lower bounds set by the simulator's step, and the settling times, read
against those depths, are shorter than the circuit's (Known limits).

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
     - 31.61
     - 29.57
     - 33.60
     - dB
     - T
   * - Depth at the centre of code 0
     - 100 mV peak, after calibration
     - 32.94
     - 30.57
     - 34.17
     - dB
     - T, X
   * - Depth at the centre of code 31
     - 100 mV peak, tone present through calibration
     - 32.52
     - 29.93
     - 33.85
     - dB
     - T, X
   * - Depth midway between codes 0 and 1
     - 100 mV peak, worse of the two codes
     - 13.57
     - 13.31
     - 13.74
     - dB
     - T, X
   * - Depth at the centre of code 15, zero step
     - 100 mV peak, extrapolated from two steps
     - 45.50
     - 38.47
     - 49.85
     - dB
     - T, X
   * - Depth at the centre of code 15, model
     - 100 mV peak
     - 46.83
     - 37.82
     - 59.25
     - dB
     - M
   * - Depth of a 20 mV tone
     - 12 mismatch samples, calibrated at the same temperature and supply, least
     - 17.87
     - 
     - 
     - dB
     - M, X
   * - Depth of a 20 mV tone, core alone
     - 12 mismatch samples, calibrated at the same temperature and supply, least, bias pins held at
       bias_gm's levels
     - 16.59
     - 
     - 
     - dB
     - M, X
   * - Settling to within 1 dB of final depth
     - code 0, 100 mV, from cal_done
     - 0.15
     - 0.25
     - 0.33
     - us
     - T, X
   * - Settling to within 1 dB of final depth
     - code 31, 100 mV, from cal_done
     - 0.45
     - 0.39
     - 0.79
     - us
     - T, X
   * - vatt excursion from cal_done
     - code 31, 100 mV
     - -45
     - +24
     - -122
     - mV
     - T, X
   * - Lowest code centre
     - code 0
     - 8.21
     - 6.67
     - 10.04
     - MHz
     - T, X
   * - Highest code centre
     - code 31
     - 70.71
     - 57.44
     - 86.92
     - MHz
     - T, X
   * - Largest step between centres
     - 
     - 2.049
     - 1.666
     - 2.503
     - MHz
     - T, X
   * - Passband gain, lowest
     - notch off, 1 to 264 MHz, codes 0 and 31
     - -0.51
     - -0.62
     - -0.60
     - dB
     - T, X
   * - Passband gain, highest
     - notch off, 1 to 264 MHz, codes 0 and 31
     - +0.25
     - +0.37
     - -0.05
     - dB
     - T, X
   * - Supply current
     - code 31, loop settled on a tone
     - 5.99
     - 
     - 
     - mA
     - T, X
   * - Bias start-up
     - slowest line, 100 ns and 2 us ramps and a held start
     - 4.67
     - 5.22
     - 3.87
     - us
     - T, X
   * - Least phase margin
     - every common-mode and feedback loop, codes 0 and 31
     - 59.7
     - 58.2
     - 62.7
     - deg
     - T
   * - Loop offset before trim
     - 12 mismatch samples
     - -46.2 to +127.1
     - 
     - 
     - mV2
     - T, X
   * - Loop offset after trim
     - 12 mismatch samples
     - +1.6 to +21.5
     - 
     - 
     - mV2
     - T, X
   * - Output noise over the notch-off gain
     - 1 to 80 MHz, .noise estimate
     - 28.7
     - 26.8
     - 31.4
     - nV/rtHz
     - T, X
   * - Input-referred noise, ngspice definition
     - 1 to 80 MHz, .noise estimate
     - 649
     - 4262
     - 335
     - nV/rtHz
     - T, X
   * - Third harmonic with the loop settled
     - code 15, 100 mV, below the input tone
     - -49.11
     - -46.23
     - -51.77
     - dBc
     - T, X

Large tones
-----------

``make linearity`` runs a 200 mV tone at the centre of code 15 and of the top code at tt, each
calibrated with the logic running (the top code with the tone present through calibration), and
records the depth and the settled output's third harmonic against the input tone. No row bounds
them. The figures are from that target on commit 57f73c6 (transistors, extracted core), and the
code 15 run of commit 6fad1a9, before the band-pass path was degenerated, is given beside them.

.. list-table::
   :header-rows: 1

   * - Tone
     - Depth (dB)
     - Third harmonic (dBc)
     - Settling (us)
   * - 200 mV, code 15
     - 27.41
     - -38.36
     - 0.20
   * - 200 mV, code 31
     - 25.61
     - -38.06
     - 0.25
   * - 200 mV, code 15, commit 6fad1a9
     - 27.79
     - -21.87
     - 0.33

Plots
-----

The plots are written by ``make plots`` (``pohtra/plots.py`` and ``pohtra/spectrum.py``) from the
run folders of the CI run of commit 57f73c6, except the depth against frequency, which comes from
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

- The model and the transistors agree within 1.33 and 0.64 dB at tt and slow_cold, but at fast_hot
  the model reads 59.25 dB and the channel 49.85 dB extrapolated to a zero step, against the 2 dB
  that the specification allows. At that depth the channel's residual is 0.32 % of the tone and the
  model's 0.11 %, and the term that makes the difference was not found (``pohtra:spec:model_agreement``
  in ``signoff/pending``).
- At the four crossings of the specification's ranges that the locked corners leave out, every
  bench of ``make crossed`` meets its row (``doc/crossed_corners.rst``, commit 11eef63). At ff, 85 C,
  1.62 V with resistors and capacitors low the loop settles with vatt 222 mV from its start, about
  half of the integrator's linear range, and the lowest code reads 26.85 dB there. At ss, 85 C, 1.62 V
  with them low ``bp`` sits 289 mV under ``vcm`` (``doc/design_review.rst``).
- The comparator of the drawn core decides at +28 to +30 mV of vatt at tt, where its schematic
  decides within 2 mV, because cmp_clk couples into cmp_xp and cmp_op more than into their partners.
  The offset holds the trim about 0.4 of a code high, so the trimmed loop offset sits on the positive
  side: +1.6 to +21.5 mV2 over the 12 samples of the table, with 17.87 to 38.03 dB for the weak tone
  (design notes, "Comparator offset of the drawn core"). A shielded or symmetric clock route is left
  to the core's redraw.
- The third harmonic of the table grows with the square of the tone. A 200 mV tone is recorded by
  ``make linearity`` (below).
- The loop's gain falls with the square of the interferer's amplitude. The model of an earlier
  design gives 19.4 dB of depth at 5 mV and 27.1 dB at 10 mV at the centre of code 15 at tt, against
  37.1 dB at 20 mV (``model/README.md``); that record was not made again for the present design.
- An interferer midway between two centres is notched less: 13.57 dB between codes 0 and 1 at tt on
  the transistors.
- The transient depths of the table are lower bounds. ngspice's trapezoidal rule, at the step of a
  sixteenth of the tone period that the benches use, puts about 1.2 degrees of numerical phase on
  the band-pass copy. At the centre of code 15 at tt the channel reads 31.40 dB at that step and
  45.50 dB extrapolated to a zero step (``model_check`` in the same run). The summer's band-pass path
  leads its vi path by about 0.15 degrees at the tone, which cancels part of that numerical lag, so
  part of the depth at a sixteenth of the period is the bench's own. The settling times of the table
  are read to within 1 dB of that step-limited depth, so the circuit takes longer to come within
  1 dB of its own depth.

Behavioural model
-----------------

``model/pohtra_model.va`` is a Verilog-A model of one channel for OpenVAF, with the channel's pins,
that runs in ngspice under the same harness and logic as the transistors. Its parameters come from
block runs at the corner (``pohtra.model.block_parameters``), and ``model/README.md`` gives its
equations, the block run behind each parameter and its agreement with the transistors. The model
gives the records that are too long for CI: depth against frequency and amplitude, and the whole
calibration with an interferer present.
