Design notes
============

Each note records a failure met while the channel was designed, its cause and the fix. Figures are from
``signoff sim`` runs on the schematic at the corner named, unless a note says otherwise.

Biquad too slow to simulate
---------------------------

The first transconductor unit kept its pair biased and steered both drain currents and both load
currents through cascode switches, as planned, with an enable inverter in every unit. The biquad then
held 1820 MOSFETs, and a transient of the biquad alone took 53 s for each microsecond at tt. A notch
run of 40 us, with the LMS core and the logic, would not fit the CI time at three corners.

The unit was cut to four devices: the input pair, the tail and a tail switch on the thermometer line.
The loads moved into one ``slice_load`` cell for each slice, with one load pair for the three units
that drive ``bp`` and one for the unit that drives ``lp``, switched at their sources. The biquad now
holds 840 MOSFETs. The cost is the plan's constant capacitance: a unit that is off loses the channel
part of its input pair's gate capacitance, so the code steps shrink by about 5 % from code 0 to code
31. The centres bench measures this at every corner.

Common-mode loop of ``lp`` unstable at the top code
---------------------------------------------------

With the first sizes the ``lp`` common-mode loop had a phase margin of -4 degrees at code 31 (tt). Its
loop gain stayed flat to 100 MHz, because the ``lp`` nodes had no common-mode capacitance to speak of
and 35 enabled loads gave them a low common-mode resistance. The gate capacitance of 70 long loads on
the feedback node added the second pole near 13 MHz.

The loads were shortened from L = 1 um to 0.5 um at the same W/L, which cuts the gate capacitance on
the feedback node by four, and C2 was mostly split into two MIM capacitors from ``lp_p`` and ``lp_n``
to ``vss``. Their common-mode capacitance is now the loop's dominant pole. The least phase margin
over both loops at codes 0 and 31 is 72 degrees at tt.

A loop gain read by voltage injection alone at the feedback amplifier's output showed 33 dB at 1 GHz,
because the load gates shunt the break at high frequency. The stability bench uses two injections (a
voltage and a current probe) instead.

Start-up path held on
---------------------

In the first ``bias_gm`` the start-up pull-up (W/L = 0.42/8) was stronger than the pull-down that the
core drives, so the injector stayed on and the core settled at 2 uA, a quarter of its design current.
The pull-up was lengthened to L = 20 um and the pull-down made an LVT device (W = 2 um), so the
injector turns off once the core runs. A supply ramp of 1 us now reaches 98 % of the bias current in
0.74 us (tt).

Tail current low at the cold corner
-----------------------------------

At slow_cold the unit tails ran at 0.27 V of drain voltage while the bias diode that set their gate
ran at about 0.9 V, and the tails carried 17 % less than the design current. The tail bias is now
closed through a replica of a unit's input pair (``M16`` in ``bias_gm``), so the bias device sees the
same drain voltage as every tail.

Code plan against the corner spread
-----------------------------------

The plan expected R times C to move by 1.21 and 0.81 at slow_cold and fast_hot, helped by the poly
width of the bias resistor. In the kit's models res_high_po moves by +11.5 % and -11.9 % at every
width from 0.35 um to 5.73 um, and the MIM capacitor by +12.4 % and -11.7 %, so R times C alone moves
by 1.25 and 0.78. With 35 units the three centre rows then need the top centre at slow_cold over the
largest gap at fast_hot to reach 56 / 2.6 = 21.5, which leaves about 3 % for gm tracking,
code-dependent capacitance and parasitics.

Three sizings of the input pairs and the bias core were run on the centres bench:

#. W/L = 0.42/0.5: gm at slow_cold 3 % below 1/R tracking, ratio 20.8.
#. 0.84/1: tracking within 1 %, but the gate capacitance of enabled units made the steps shrink by
   7 % across the codes, ratio 21.2.
#. 0.6/1: tracking within 1 %, steps shrink by 5 %, compression at 100 mV 1.1 % at slow_cold.

The third is kept. The capacitors were then sized so that the largest gap holds at fast_hot and the
top centre reaches 56 MHz at slow_cold. Both margins are under 0.1 %, so any change to the biquad,
the bias cell or the loads on ``bp`` must be followed by the centres bench at all three corners.

A body tie of the core's degenerated devices (an isolated p-well) would gain 1 %, but it left the
operating point without convergence at slow_cold in ngspice and was not kept.

Centres measured with the multiplier inputs shorted
---------------------------------------------------

The static logic of the first ``.ac`` benches held ``cal_zero`` high. The shorted multiplier gates put
the two 1 pF coupling capacitors in series across ``bp``, which moved the centre of code 15 from
44.3 MHz to 38.2 MHz (tt), and the capacitors had been sized on those wrong centres. The ``.ac``
benches now hold the logic in its state after calibration (``cal_zero`` low, notch on), and the
capacitors were sized again. During calibration the centre still moves, which does no harm because
the notch is off and the multiplier's inputs are shorted then.

Bench loaded the reference it measured
--------------------------------------

The first ``gm_unit`` bench held the unit's outputs at ``vcm`` directly, and the unit's own current
pulled the 8 uA reference down to 0.75 V. The outputs are now held at a buffered copy of ``vcm``.

Settled window too short at the lowest codes
--------------------------------------------

The depth measurement took its settled window as the last 200 ns before the notch turns off, which
holds fewer than two periods of the 6.6 to 8.3 MHz tone of the lowest code at slow_cold and tt, and
the first CI run stopped the ``depth_low`` and ``depth_mid`` benches there without a figure. The
transient benches now widen the window to three tone periods where 200 ns holds fewer, and run on
for 300 ns plus four periods after the notch request falls, so that the window with the notch off
is covered too.

Simulation time of the transient benches
----------------------------------------

A whole-channel transient costs about 30 s of CPU for each microsecond at 40 MHz, and the calibration
sequence fixes the length of a run at about 40 us. Each transient bench therefore took 20 to 40
minutes at one corner, before the biquad's slices were merged (see CI time). The tone starts 1 us before the search, the time step is held to a sixteenth
of the tone period, and the trim DAC's unit cells stay separate instances, because merging them into
wide devices changed the unit currents through the kit's width dependence and broke the DAC's
steps. Operating points solved with ``cal_zero`` high or with a trim code other than 100000 make the
core's transient 50 to 90 times slower, which the ``depth_small`` bench avoids by switching both
10 ns into the run.

Start-up records overwritten
----------------------------

The start-up deck wrote both ramps to one file, because ngspice took ``startup_$ramp.txt`` as a
variable named ``ramp.txt``, and the first CI run found no record of either ramp. That deck also ran
the whole channel, and took over 25 minutes at fast_hot. The bench now ramps ``bias_gm`` alone with its
loads (the summer's and the core's bias diodes, a unit tail and the reference lines' capacitance) and
writes one named record for each ramp. The bias settles within 2 % in 0.088, 0.168 and 0.057 us
after the ramp ends at tt, slow_cold and fast_hot (the slower of the two ramps).

CI time
-------

The first whole CI run took about 80 minutes on 8 cores, and the run of commit d11e038 26.4 minutes
and 177.8 minutes of tool processor time, the same design taking 33.5 and 225.6 in another run and
36.2 and 247.9 on another machine. At 248 processor-minutes a 2-core machine passes CI's two hours.

The model, ``model_check``, the logic flow, the core's own run of ``depth_small`` and the trim fault
add about 45 processor-minutes. Against them, ``notch`` now starts its tone 1 us before cal_zero
falls (30.00 against 29.99 dB at tt), the depth benches wait 1.45 us instead of 3 us for their
calibration (``depth_top`` 27.93 against 27.94 dB at tt), ``depth_mid`` holds each code for 1.8 us
instead of 3 us (13.88 against 13.89 dB), ``centres`` sweeps 0.65 to 1.45 times each code's typical
centre on the same grid (the same three figures at tt), the start-up ramps end at 2.5 us instead of
10 us (slowest line 4.66 against 5.02 us at tt), ``current`` and ``noise`` settle for 2 and 2.5 us instead of 3 and 4 us, and the core's
calibration starts after 16 clocks with its gain read by rms at sixteen steps a period. The pairs
are ``signoff sim`` runs at tt of the design of 8df2f8c before and after each change.

The CI run of commit 2de30a9 on a clean clone, with nothing else running, took 35.2 minutes and
213.0 processor-minutes, and that of commit aed4526, which changes documents and the pending list
only, 31.8 and 195.1 with the same figures, both over the 25 and 150 aimed at. The channel's benches took these minutes at
tt, slow_cold and fast_hot, read from the times of their run folders' files:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - ``depth_top``
     - 16.5
     - 13.5
     - 20.1
   * - ``notch``
     - 12.8
     - 10.5
     - 14.2
   * - ``model_check``
     - 4.7
     - 4.8
     - 5.3
   * - ``depth_mid``
     - 4.3
     - 4.7
     - 5.1
   * - ``depth_low``
     - 3.6
     - 3.4
     - 4.3
   * - ``centres``
     - 3.2
     - 3.3
     - 2.4
   * - ``passband``
     - 2.7
     - 2.8
     - 2.2
   * - ``noise``
     - 2.7
     - 2.7
     - 2.7
   * - ``startup``
     - 1.5
     - 1.5
     - 1.3

``depth_small`` took 13.1 minutes over its 12 samples in the channel's configuration, as much again
in the core's and in the trim fault, ``current`` 3.5 and ``logic_flow`` 2.9. The three faults of the
channel's configuration took 470 s of wall time.

``depth_top`` and ``notch`` are 40 % of the total. Both are held to a sixteenth of the tone period
over the whole run (see the notes on the step), so the 34 us of ``notch`` before its tone cost as
much as the tone itself, and ``depth_top`` keeps its tone through the 14 us search by design. Three
ways to cheapen them were tried and recorded here: a 10 ns step cap outside the tone (the depth fell
by 1.9 dB), device bypass (the loop failed) and the shorter runs above (kept). With ngspice's one
step cap a run and the logic's state held in Icarus, the parts without a tone cannot be simulated at
a longer step.

The fourth attempt cut the cost of each step instead. Three quarters of a transient's load time
went to the devices, and two thirds of the channel's 1480 MOSFETs are the biquad's 35 slices, which
sit in parallel on the same nodes. Within one run the thermometer takes one code (two in
``depth_mid``), so the slices fall into at most three groups whose enables move together: the four
base slices on the supply, the slices on and the slices off. ``benches/tran.py`` writes the
biquad of each transient with one slice instance for each group, of m equal to its count, from
``spice/biquad.spice`` itself, and refuses to if a slice has left its own thermometer line or the
array no longer holds 35 slices on the same nodes. The centres, passband, stability and start-up
decks keep all 35 slices, so the array's wiring is still checked code by code. On the design of
commit 87571e1 (``signoff sim`` at the corner named, schematic blocks and extracted core), the merged
runs read:

.. list-table::
   :header-rows: 1

   * - Bench
     - Slices one by one
     - Merged
   * - ``notch`` at tt, depth and settling
     - 30.054 dB, 0.365 us, 711.6 s of ngspice
     - 30.087 dB, 0.365 us, 262.9 s
   * - ``depth_top`` at fast_hot, depth and settling
     - 29.80 dB, 0.41 us, 20.1 min
     - 29.805 dB, 0.407 us, 5.2 min
   * - ``model_check`` at tt, channel depth extrapolated and error
     - 37.05 dB, 0.41 dB, 4.7 min
     - 37.047 dB, 0.409 dB, 2.3 min

The ``notch`` runs took the same 27,469 time points within four, and vatt's records differ by at
most 36 uV. The left column is the CI run of commit 3d519ad (figures) and of commit 2de30a9
(minutes). ``current`` and ``noise`` use the merged biquad too, the latter with each group's noise
scaled by its m as ngspice does for parallel devices.

The two sign-off configurations now run at once in ``.ci/run``, each into its own log that is
printed when it ends, so that the core's runs fill the cores that the channel's longest benches
leave idle.

The CI run of commit cb40d6c on a clean clone, with nothing else running, took 22.9 minutes and
132.8 processor-minutes, with both configurations at SIGNOFF PASS. The channel's rows took 925 s
and its faults 403 s, the trim fault's 12 samples running two at a time, and the core's
configuration spent 357 s on its row alongside the channel's rows. ``depth_small`` is now the
largest cost, about 55 s a sample and 36 processor-minutes over its three runs of 12 samples, two
thirds of it in the logic's calibration through d_cosim: each of the logic's 29 output edges in a
calibration costs about 35 short steps, and the sine clock needs the 10 ns step cap, since a 30 ns
cap lost the clock's edges and the calibration never ended. A clock made in the event domain
(``d_osc``) needed as many steps and made the Icarus shim report time reversals, so it is not used.
These step counts come from ngspice runs of the calibration deck of the core's configuration at tt,
sample 1, on the design of commit 87571e1.

The CI run of commit 57f73c6, whose units carry split tails and two degeneration resistors each,
took 22.8 minutes and 143.2 processor-minutes on a clean clone with nothing else running: the
channel's rows took 1015 s and its faults 308 s. The units' extra devices cost about 10
processor-minutes, mostly in the benches that keep all 35 slices.

Code steps shrinking with the code
----------------------------------

A slice switched at its tail adds the channel charge of its input pairs to ``bp`` and ``lp`` when it
turns on, so the capacitance grew with the code. At fast_hot the last code step was 8 % smaller than
the first, and the top centre at slow_cold over the largest step at fast_hot came to 21.5 where the
centre rows need 21.54. The rows held by 0.01 to 0.04 %, and any capacitance that the drawn core
adds to ``bp`` would have failed ``centre_highest``.

Each ``slice_load`` now holds four MOS capacitors, one on each of ``bp_p``, ``bp_n``, ``lp_p`` and
``lp_n``, whose source and drain are tied to the slice's enable. While the slice is off their channel
is present, and while it is on it is gone, so the capacitance on the integrating nodes no longer
depends on the code. They were sized (W = 0.8 um on ``bp`` and 0.55 um on ``lp``, L = 1 um) so that
the last step came within 1.5 % of the first at every corner, and the integrating capacitors were
sized again for equal margins on the top centre and the largest step. The longer loads of the note on
the centre gain leave some channel under the loads of slices that are off, so the capacitors are now
0.68 um and 0.47 um wide.

Common-mode error of the biquad
-------------------------------

The common-mode loops of ``bp`` and ``lp`` had 8 to 10 dB of loop gain, so at slow_cold ``bp`` sat
143 mV and ``lp`` 77 mV below ``vcm`` (code 0), and the tails of the damping and resonator units had
a drain voltage of 0.174 V against a saturation voltage of 0.176 V. The sense pairs of ``cmfb`` were
widened from 0.42 um to 1.2 um. The loop gain is now about 19 dB, ``bp`` sits 80 mV and ``lp`` 49 mV
below ``vcm`` at slow_cold, and those tails have 49 mV of margin. W = 2 um gave 20 dB but only 47
degrees of phase margin on the ``bp`` loop at code 0 (tt), which has no common-mode capacitance of its
own, so 1.2 um was kept (53 degrees).

Clock breakpoints in the transient benches
------------------------------------------

The receiver clock was a pulse source, whose four corners a period are breakpoints of the analog
solver. In a run of the channel with the logic and no tone they cost about 750 time points a
microsecond, more than the tone itself. The clock is now a sine between the rails. It reaches only
the logic's input bridge, whose threshold turns it into a clean digital edge, and it sets no
breakpoint. A digital clock from a ``d_source`` was tried first and rejected: the analog solver
steps back over events that Icarus has already taken, and the d_cosim shim stops those with "time
reversal" errors.

XSPICE lowers ``trtol`` to 1 where a code model is present. Raising it back to 7 (``xtrtol``) made
``depth_low`` 27 % faster but moved its depth by 1.6 dB, so it was not kept.

Start-up bench that could not fail
----------------------------------

The first start-up bench took each line's final value from the end of its own record, so a core
stuck at a quarter of its current read as settled, and it loaded the bias lines with stand-ins far
lighter than the channel. The bench now ramps the whole channel and compares every bias line with
the operating point of the same deck, and the start-up node must end low. ``vcm`` is the slowest
line, because it charges the input coupling capacitors through the bias resistors of ``incouple``.

With the start-up device left out, the bias still started on a supply ramp, because the ramp pulls
the core out of its zero-current state through its capacitances. The bench therefore also starts
the channel with the supply up and the core held in that state by initial conditions, which only the
start-up device can leave. The slow ramp is 2 us, because a 10 us ramp of the whole channel drove the
solver to steps under 1 ns near 1.3 V and took over ten minutes.

Summer gain that did not track
------------------------------

The vi path's gain was gm times RL with light degeneration. Raising the degeneration alone still
left 1.4 dB of spread over the corners, because the output conductance of the short dummy pair and of
the vi pair shunted RL by 12 to 25 %, differently at each corner. Matching the vi pair to the bias
core's devices (L = 1 um) made it worse: in strong inversion its gm stayed within 4 % while the poly
moved by 11 %, a 3.2 dB spread. The vi pair now runs in moderate inversion (W = 128 um, L = 0.2 um),
where 1/gm follows the poly sheet within about 2 %, the degeneration resistor is of the load's poly,
the dummy pair is L = 0.5 um, and a zero across the degeneration follows the load pole at 264 MHz.

The gain-control pair was stacked under the band-pass pair, so its drains sat at the band-pass
pair's source (0.30 V at slow_cold) under gates near 1.07 V and it ran in triode, which pinned its
tail node. The pair now steers current into PMOS mirrors that inject into fixed sinks under the
band-pass and dummy pairs, so nothing is stacked under the band-pass pair and the current in the
loads does not depend on vatt or notch_on.

Integrator common mode off its reference
----------------------------------------

The integrator's common-mode loop was proportional only, with 3 to 13 uS of gain. The multiplier's
common-mode sink moves by about 11 % of ibias over the corners against a fixed share that tracks the
other way, so the loop settled 46 mV (tt) to 206 mV (slow_cold) from its reference with a tone
present, and the summer's gain control turned that into a differential error. Resizing left 77 mV at
slow_cold, so the loop is now proportional plus integral: the sense currents are mirrored into an
integrating node that sets the fixed share, and a switch opened by lms_hold freezes it while the loop
is held. The common mode now holds within 15 mV of vatt_cm at every corner in the core bench.

The first integral path mirrored a W = 2 um device against a W = 8 um one and settled 65 mV off,
because narrow-width and drain-voltage effects made the ratio 0.29 instead of 0.25. Its mirrors are
now unit devices at L = 8 um with matched drain voltages. With the integrating capacitor at 0.2 pF
the integral zero sat near the crossover and the phase margin was 44 to 59 degrees, so it is 0.5 pF.

Drawn core wiring
-----------------

Device centres off the 10 nm grid made some vias too narrow for Magic to cut, so strips floated in
LVS. Centres and vias are now snapped to 10 nm. A helper procedure of the layout script named
``snap`` clashed with a Magic command that the device generator calls, and the device cells came out
empty until it was renamed.

The extracted core's loop gain is about 55 % of the schematic's: the wiring adds about 130 fF to each
multiplier gate behind its 1 pF coupling capacitor and about 135 fF to each of vatt_p and vatt_n
against the 0.33 pF integrating capacitor. The comparator's internal nodes carry 76.6 fF (op) and
68.6 fF (on), which gives it a systematic offset, and the calibration of the extracted core at tt
ends at trim code 36 with 113 mV2 of loop offset left, where the schematic ends at 32 with almost
none (``depth_small`` at tt, nominal sample).

Depth limited by the simulation step
------------------------------------

The transient benches hold ngspice's step to a sixteenth of the tone period. The trapezoidal rule
lowers the resonance of the biquad's integrators by about (omega h)^2/12 at a step h, 1.3 % at a
sixteenth of a period, so the band-pass copy meets the tone at its ``.ac`` centre with about 1.2
degrees of numerical phase, and the settled residual cannot fall much below 34 dB. ``depth_low`` at
tt read 30.20, 31.93 and 37.64 dB with the step held to a twelfth, a sixteenth and a thirty-second of
the tone period (``signoff sim`` on the design of commit 8df2f8c). ``model_check`` runs its short
channel transient at a sixteenth and at a thirty-second of the period and extrapolates to a zero
step: at code 15 and tt it read 29.26 and 34.41 dB, 37.05 dB extrapolated. The depth figures of
the transient benches are therefore lower bounds, 5 to 8 dB under the design's own depth at the code
centres. A finer step would double the cost of every transient bench, so the benches keep a
sixteenth, which also keeps their figures comparable with every earlier run. ``make step_check``
runs ``depth_low`` at both steps at tt.

An earlier form of that check compared ``depth_low`` recorded from the tone's start with the same
bench recorded from the start of the run, on the understanding that ngspice held its step only
from the record's start. It holds the step over the whole run, so the two runs were the same
simulation in two records, and the 0.08 dB between them was no measure of the step.

Step cap in the parts without a tone
------------------------------------

Because ngspice holds the step from the start of the run, the 34 us of ``notch`` before the tone
were simulated at 1.6 ns steps. With the step capped at 10 ns, and the error control left to hold
the step while the tone is on, ``notch`` at tt took 10,196 time points instead of 27,465, but the
error control then allowed steps longer than a sixteenth of the tone period and the depth fell from
30.00 to 28.10 dB (``signoff sim`` at tt on the design of commit 8df2f8c, schematic blocks and
extracted core). The cap was put back to a sixteenth of the period. ngspice takes one cap for a
whole run, and the logic's state in Icarus cannot be carried into a second run, so the parts without
a tone cannot be simulated at a longer step.

Device bypass
-------------

ngspice's device bypass (``option bypass=1``) skips the evaluation of a device whose terminal
voltages have not moved, which suits the trim DAC's units. It made the core's calibration run about
a third faster with the same trim code, but ``depth_low`` at tt then read 0.55 dB over 14,107 time
points, against 31.93 dB without it (``signoff sim`` at tt on the design of commit 8df2f8c,
schematic blocks and extracted core), so it is not used.

Core row held to the schematic
------------------------------

The core's own configuration judges the 20 mV depth on the drawn core, but its bench biased the core
from ``bias_gm``, which is not drawn, so signoff held the row to the schematic although every sample
met it on the extracted core (23.5 dB least against 12, CI run of 2de30a9). In that configuration
the bench now holds the core's bias pins with sources: ``ibias`` with the current that ``bias_gm``
gives the drawn core at the corner, and ``vcm`` and ``vatt_cm`` at its levels there. ``make
core_bias`` writes those levels to ``model/core_bias_CORNER.json`` from ``bias_gm``'s schematic
feeding the extracted core (12.41, 8.46 and 18.89 uA into ``ibias`` at tt, slow_cold and fast_hot).
The channel's configuration keeps ``bias_gm`` in its ``depth_small``, so the bias's own mismatch
still counts there. Without ``bias_gm``'s devices the core's mismatch draws fall differently, and
its 12 samples at tt read 21.15 to 39.90 dB with 423 to 442 uA/V2 of gain (``signoff sim`` of the
core's configuration on the design of commit 87571e1), where the samples with ``bias_gm`` read 23.50
to 41.50 dB with 294 to 461 uA/V2, the spread of the gain being the bias's.

Offset measurement out of the integrator's range
------------------------------------------------

With the trim DAC's outputs reversed (the planted fault), the search ends at code 63 and leaves
about 870 mV2 of loop offset (``depth_small`` at tt, nominal sample, extracted core, in a patched
clone of commit 2296b1d). vatt then leaves the
integrator's 0.4 V linear range within the 300 ns window of the offset measurement, and the bench
stopped without a figure, which a fault run counts as no catch. The measurement now reads the drift
over 30, 100 and 300 ns and takes the longest window that stays within the linear range.

Model integrator without rails
------------------------------

The model's integrator was linear without bound. With the trim DAC's sign reversed, the 870 mV2 left
after the search drove vatt far past its range, the band-pass gain law was extrapolated with it, and
``depth_small`` printed -207 dB for that sample (model, patched clone of commit 2296b1d, tt, nominal
sample). The integrator now runs into a clamp beyond 0.5 V, as the transistors run into their
rails, and the same sample reads 6.5 dB (the same clone with the model of commit 2de30a9).

Parameter table read as figures
-------------------------------

``model_check`` printed its parameter table to stderr as lines of the form ``name = value``, and
signoff took those lines as figures, among them ``corner=none``. The table now leaves out the equals
sign, so only the bench's own figures are printed in that form.

Centre gain of the biquad over corners
--------------------------------------

The loop can balance only if the biquad's gain at the centre of a code, H, holds over the corners and
codes, because the summer's gain control covers about plus or minus 20 %. H was 0.73 to 0.78 at tt
and slow_cold but 0.50 (code 0) to 0.62 (code 31) at fast_hot, so there the loop needed vatt near
+0.59 V, outside its range, and ``depth_low`` fell to 22.4 dB. The damping unit sets H as
gm1/(gm2 + g_out), and at fast_hot each slice's ``bp`` load (W = 6 um, L = 0.5 um) had 22 uS of output
conductance at 0.47 V against a saturation voltage of 0.386 V, next to a unit's 53 uS.

The loads are now W = 36 um, L = 1.5 um on ``bp`` and W = 12 um, L = 1.5 um on ``lp``, with 4.5 uS and
1.5 uS of output conductance at fast_hot. The common-mode loops then had 28 to 34 dB of gain and the
load gates put a pole on ``vcmfb`` near the output pole (20 degrees of phase margin), so ``cmfb`` runs
at four times the current with 2.4 um sense pairs and a diode of eight loads, all of C2 goes to
ground, and a quarter of C1 is split to ground to give the ``bp`` loop at code 0 its dominant pole.
H is now 0.87 to 0.91 at tt and slow_cold and 0.82 (code 0) to 0.87 at fast_hot, 5.7 % under tt at
worst. The loads of slices that are off still keep a weak channel on ``bp``, which leaves that 5.7 %.
Loads of W = 60 um, L = 2 um brought it to 3.2 % but left 15 mV of tail margin at slow_cold, so they
were not kept.

The comparator's node pairs are now wired as balanced couples on neighbouring tracks of equal length,
which brought op and on to 47.9 and 47.7 fF, and the DAC's output cascodes sit beside the hold
switches, which took 186 and 154 fF off the nets that hang on vatt while the loop runs. The extracted
core then calibrates to code 32 with 0.017 mV2 left, and its loop gain is 71 % of the schematic's
(``depth_small`` at tt, nominal sample, on the design of commit 41af5b8). Part of the gates'
capacitance is fringe to the coupling capacitor's own other plate (about 46 fF each), which costs no
gain. Putting the gates on the coupling MIMs' top plates would remove the bottom plate's parasitic
from them, but it would load ``bp`` instead, which the centre margins cannot afford.

Gain-control mirror out of saturation
-------------------------------------

With the notch on, the steering switch M25 passes the mirror M23's current to the band-pass sink as a
source follower, so M23's drain sat a switch's source-gate voltage above that node. At slow_cold M23
left saturation for vatt below -0.1 V, where the loop settles, and its current clipped at about
425 uA against the 621 uA the mirror ratio asks for. M25 and M26 are now W = 32 um with their bodies on
their sources, and M23 keeps 113 mV or more above saturation over vatt from -0.4 to +0.4 V at
slow_cold.

Operating point of the extracted core
-------------------------------------

The first CI run with the drawn core spent about 20 minutes on each ``centres`` run, where the
schematic took 2.5 minutes, and the run at tt did not finish within its 30 minutes. Every operating
point failed gmin stepping and fell back to source stepping, because the comparator's output latch is
bistable while cmp_clk is low and the extracted netlist gave the solver no way to choose. The benches
now set ``.nodeset`` starting values on the latch and the comparator's precharged nodes, under both
the schematic's and the extracted netlist's names (ngspice ignores a name that the netlist lacks).
``centres`` at tt then took 4.4 minutes on the extracted core. The same run settled the start-up
deck's operating point at slow_cold in the bias core's zero-current state, so that deck also starts
its operating point near the biased state.

Start-up fault without a figure
-------------------------------

In the CI run of commit b515ae8 the planted start-up fault left the start-up node high, and the
measurement stopped with an error and printed no figure. Signoff counts only a row that goes from
pass to fail as a catch, so the fault was reported as not caught. A line that never settles within
its record now reads as the record's length after its start plus one step, which is a lower bound.
With the fault the row reads 30.02 us against its 20 us limit (``signoff sim`` of ``startup`` at tt
in a patched copy of commit feb7e1a).

Band-pass path lagging the vi path
----------------------------------

In the CI run of commit b515ae8 ``depth_top`` read 19.97 dB at slow_cold on the extracted core, where
the lowest code gave 28.4 dB. The loop has one real weight, so it can only scale the band-pass copy,
and any phase between the summer's two paths at the tone is left as a quadrature residual. An ``.ac``
run of the channel at the top code with the summer's vi and band-pass inputs driven apart showed the
band-pass path lagging the vi path by 3.3 degrees at the centre at every corner, a 25 dB null at
best. The zero across the vi pair's degeneration (C11, C12) cancelled the output pole in the vi path
only. The multiplier's band-pass port also lags its output port, by 29.5 degrees at 57.7 MHz against
4.2 degrees at 6.6 MHz (multiplier alone, schematic, slow_cold). That angle turns part of the
quadrature error into an in-phase weight error and scales the residual by its secant: a rerun of
``depth_top`` at slow_cold on commit 1de7093 left 0.065 of the tone in phase and 0.076 in quadrature.

C11 and C12 are now 6 um square instead of 10.6 um, so the vi path keeps most of the output pole's
lag. The two paths then differ by 0.9 to 1.2 degrees at the top code over the three corners, and
``depth_top`` at slow_cold reads 25.15 dB (0.037 in phase, 0.041 in quadrature) on the extracted core
with the design of commit abaa785. The cost is droop at 264 MHz: the passband's lowest gain went from
-0.12 to -0.59 dB at slow_cold, and to -1.00 dB at ff, -20 C, 1.98 V, RC high (``passband`` on the
same commit). A 5.3 um zero capacitor gave 0.7 to 1.0 degrees but would leave less passband margin.
The degeneration resistor R3 was then shortened from 2.26 to 2.12 um, which raises the vi gain by
about 0.24 dB and centres the passband in its limits: -0.36 to +0.41 dB over the three corners and
-0.78 to +0.73 dB over the four crossed corners (``passband`` on commit 21a8046). In the CI run of
commit 65bd62c ``depth_top`` reads 28.0, 25.5 and 29.8 dB at tt, slow_cold and fast_hot, and the
notch at code 15 reads 30.1, 27.7 and 32.1 dB.

Band-pass pair distortion
-------------------------

With the loop settled on a 100 mV tone at the centre of code 15 at tt, the output's third harmonic
was 32.1 dB under the input tone (the ``notch`` record of the CI run of cb40d6c). Once the
fundamental cancels at the output, the distortion of the band-pass path is what is left, and the
summer's band-pass pair made it: LVT devices of W = 26 um and L = 0.15 um with no degeneration, at
gm/Id of 12 to 17, whose gain was set by their tail current, so that their linearity also fell as
vatt lowered the gain. A block run of the summer alone at tt (a scratch deck, not in the tree: isum
and the input levels set by hand near the channel's operating point, the band-pass inputs driven
with 84 mV differential at 39 MHz, vi held at vcm) gave the path's third harmonic as -30.0, -34.0
and -37.7 dB of its fundamental at vatt of -0.3, 0 and +0.3 V, and -27.1 dB at -0.3 V at slow_cold.

The pair (M5, M6, W = 80 um) now has split tails of 60 times the bias diode and 146 ohm of poly (R5)
between its sources, so gm times half of R5 is near 1. Its gain is set by steering instead of by its
tail: each drain feeds a wide device (M7, M8) that passes a share of the pair's current to its
output, and two half-width devices (M9, M10, M25, M26) that pass the rest half to each output. The
current in each load is therefore the same for every vatt and with the notch off, and the dummy pair
is gone. The steering gates sit on the diodes M27 and M28, which carry half of the currents of the
gain-control pair, so vatt sets the share and never the current through the degenerated pair. With
the notch off M31 shorts the signal diode, and the whole current goes to the dump devices. With the
short dump devices of the first version (below) the same block run gave -51.6, -50.8 and -49.7 dB at
vatt of -0.3, 0 and +0.3 V at tt.

The first version hung the two diodes on a follower of vcm. At fast_hot vcm (1.53 V) sits above the
output's common mode (about 1.38 V), so the dump devices' gates ended 0.33 V above their drains and
the devices entered triode. With the notch off the vi gain fell to 0.80 at vatt = 0.2 V and to 0.24
at 0.4 V (block run at fast_hot). The follower M29 now takes its gate from the output's common mode
through R6 and R7 (31 kohm each, which lower the gain by 1 %), so the steering gates sit 0.13 to
0.21 V above the output at every corner, and the band-pass pair keeps 0.25 to 0.31 V of drain-source
voltage. Two followers with their gates on out_p and out_n and their sources tied acted as a pair
that the output swing switched. They put a second harmonic on the diodes' common node, which moved
the band-pass pair's drains, and gave -48.4 dB at vatt = 0 at tt in the block run.

Each load now carries 0.78 mA of the band-pass path at tt, against about 0.56 mA of band-pass and
dummy current before, so the output's common mode is about 76 mV lower (1.303 against 1.379 V at tt
in the block run). The multiplier takes the output through its coupling capacitors, so only the next
stage sees the shift. The summer draws less than before, because the tails under the band-pass and
dummy pairs and the fourfold gain-control mirrors are gone: ``current`` reads 6.31 mA at tt against
6.56 mA (``signoff sim`` on commits cbb6eb4 and 2cbb289).

The degenerated pair is three times wider than the former one, and its gates add to the load on
``bp``. The highest centre at slow_cold fell from 57.47 to 57.14 MHz against the 56 MHz limit
(``centres``, CI run of cb40d6c and ``signoff sim`` on commit cbb6eb4).

The steering devices are L = 0.2 um. At L = 0.15 um their output conductance moved the vi gain by
19 % over vatt of -0.4 to +0.4 V (block run). Dump devices of L = 0.2 um, which carry the whole
current with the notch off, made the vi gain with the notch off 3.7 % lower than with it on at tt
(``model_check`` on commit cbb6eb4), where the former summer's was 9.3 % higher. The depth benches
divide by the output with the notch off, so every depth then read about 1 dB lower for the same
cancellation: ``depth_mid`` at tt read 13.24 dB against 13.88 before (``signoff sim`` on commit
cbb6eb4, CI run of cb40d6c), with both centres 0.6 % lower. The dump devices are now L = 0.5 um and
twice as wide, which leaves a step of +1.6 % in the block run. R3 is L = 1.97 um instead of 2.12 um,
to centre the passband over the three corners, and R4 is L = 2.2 um, so that the gain still changes
by about 1 per volt of vatt.

The band-pass path lagged the vi path by 0.6 degrees at 30 MHz and 1.7 at 90 MHz in the block run
with no capacitor across R5. C13 and C14 put a zero on R5. With the short dump devices, at 13 um
square the two paths were within 0.06 degrees of each other from 30 to 120 MHz at tt, and ``notch``
read 31.63 dB (``signoff sim`` on commit db97373). At 15 um the band-pass path led by 0.19, 0.37 and
0.55 degrees at 30, 60 and 90 MHz, and ``notch`` read 33.08 dB (on commit cbb6eb4). That lead
cancels part of the lag of the biquad's copy, which includes the numerical lag of the benches' step
("Depth limited by the simulation step"), so part of what it gains is the bench's own. Extrapolated
to a zero step the channel read 49.73 dB at the centre of code 15 at tt and the model 49.90 dB
(``model_check`` on commit cbb6eb4), where the channel read 37.05 dB with the former summer (CI run
of cb40d6c). The long dump devices add their capacitance at the pair's drains, and C13 is now 16 um
square. ``notch`` at tt reads 32.53 dB with the third harmonic 50.1 dB under the input tone
(``signoff sim`` on commit 2cbb289), and extrapolated to a zero step the channel reads 45.10 dB and
the model 46.42 dB (``model_check`` on the same commit). The long dump devices cost linearity,
because with steering devices of two lengths the share now depends a little on the pair's current:
at slow_cold the settled third harmonic rose from 48.7 to 46.2 dB under the input tone (``notch`` on
commits cbb6eb4 and 2cbb289), 1.2 dB inside the -45 dBc that the review holds it to.

With a 200 mV tone at tt the settled third harmonic is 38.6 dB under the input tone at the centre of
code 15 and 38.7 dB at the top code, with depths of 27.42 and 26.05 dB (``tone_200mv_code15`` and
``tone_200mv_top``, ``signoff sim`` on commit 2cbb289). The first version, with short dump devices,
gave 41.4 and 43.4 dB under the tone and 28.24 and 27.41 dB of depth (commit cbb6eb4). These runs
are recorded and not held to a limit.

Hold edges in the trim DAC
--------------------------

At ff, -20 C, 1.98 V, RC high ``depth_low`` on the extracted core reached its depth within 0.2 us of
cal_done and then drifted for 3 us, so it settled in 2.05 us, where the schematic core settled in
0.16 us at the same crossing. The DAC's reference iref, a node of several pF fed by a few uA, rose
8 mV when lms_hold rose and fell 6 mV when it fell, then crept back over 3 us, and the trim current
and the loop's weight followed it. The extraction held 42.6 fF from lms_hold to iref, whose links
below the stacks ran on neighbouring rows, and 20 fF from lms_hold to the DAC's cascode bias.

The links were put in a set order with a supply link between the hold lines and the slow bias
lines, which halved the coupling from lms_hold to iref (23 fF). Making iref and the DAC's cascode
biases quiet nets as well (commit 624e741) took every coupling from lms_hold under 9 fF, held iref
within 0.2 mV and gave 1.94 us at that crossing. But in a CI run of that commit, stopped unfinished,
the start-up bench ran for more than ten minutes at tt and fast_hot, where it takes under two, and
with iref alone made quiet (in a copy) the start-up deck's operating point at tt landed in the bias
core's zero-current state (vbn at 0.075 V), so the row read 30.02 us against a transient that
started normally. Why the solver went there was not looked into, and the quiet nets were taken back.
With the link order alone ``depth_low`` at that crossing read 30.21 dB and settled in 1.81 us
(``signoff sim`` on commit 50adca2).

The reference was not the main path. The drift was traced in copies of that crossing's deck from
``signoff sim`` of ``depth_low`` at ff_cold_high_rc on commit 6fad1a9 (30.18 dB, 1.79 us), run
outside signoff with its ngspice start-up file, in which chosen coupling capacitors of the
extraction were tied to vss instead of to their hold line. Each copy was run once:

.. list-table::
   :header-rows: 1

   * - Couplings tied to vss
     - Depth (dB)
     - Settling (us)
   * - none
     - 30.18
     - 1.79
   * - lms_hold to iref (two capacitors, 23 fF)
     - 30.18
     - 1.74
   * - the DAC's own hold line dac_holdb to dac_cp and dac_cn (21.8 fF of it to dac_cp)
     - 28.86
     - 0.23
   * - every hold line to iref and every DAC net (55 capacitors)
     - 28.75
     - 0.28

dac_cp is the source of MKP, the output cascode of the DAC's p side, which carries a sixteenth of
that side's current, so the node is slow. When the hold was released dac_holdb rose and lifted
dac_cp by 353 mV (dac_cn by 177 mV, through the 80 fF between the two), MKP turned off until its own
current pulled the node back over about 0.7 us, and the trim charge missing in that time on the p
side set vatt off by an offset that the loop then worked off. With that coupling tied to vss the
lift was 38 mV. The quiet nets of commit 624e741 concerned lms_hold and not dac_holdb, which fits
the 1.94 us they gave. The integrator's kick at release, which the earlier form of this note took
for the remaining drift, was present in every copy above.

The DAC's hold inverter (MH1 and MH2) is now placed in the layout beside the DAC's hold switches,
next to the integrator, so that neither hold line enters the DAC's stack or the links below it. The
schematic is unchanged. In the extraction every coupling from a hold line to a DAC net is now under
5 fF (4.2 fF from dac_holdb to dac_vcd) and none reaches iref. ``depth_low`` at that crossing reads
28.86 dB and settles in 0.55 us (``signoff sim`` on commit 6d7751f). The reference keeps its
impedance, because a follower on iref is not needed once nothing couples into it.

The integrator's kick remains. While lms_hold is high the integral node vpf is cut from vpi, and vpi
slews; when the hold falls, vpi's wiring capacitance shares its charge with vpf and kicks it by 3 to
6 mV in the copies above, and the common-mode loop moves vatt's common mode while it recovers.
Holding vpi at vpf's voltage through the hold, with a follower of vpf that takes the integral
current, would remove the kick. It is not built, because with the DAC mended ``depth_low`` settles
in 0.37 us at tt and 0.55 us at the fast, cold crossing, and ``notch`` in 0.30 us at tt (``signoff
sim`` on commit 42ac6b6).

Comparator offset of the drawn core
-----------------------------------

With the hold inverter moved, the trimmed offsets of the 20 mV runs moved to the positive side.
``depth_small`` of the channel at tt reads 0.90 to 20.83 mV2 after trim and 17.63 to 34.76 dB for the weak tone
(``signoff sim`` on commit 6d7751f), where the CI run of cb40d6c read -7.5 to +9.6 mV2 and 23.50 to
41.50 dB. The core's own configuration reads -5.04 to +23.27 mV2 and 16.76 to 41.48 dB (``signoff
run`` on commit 6d7751f), against -12.15 to +13.21 mV2 and 21.15 to 39.90 dB from ``signoff sim`` on
commit 6fad1a9. The mismatch draws of the two commits differ, because the moved devices change the
order of the extracted instances, but a shift of about 10 mV2 to one side is not a matter of draws.
Both rows stay met (at least 12 dB).

The cause is the comparator in the drawn core. Its vatt_p and vatt_n were driven from sources in 2 mV
steps with cmp_clk pulsed once a step, at tt and without mismatch. cmp_out first reads high between
+28 and +30 mV on the extractions of both commits, and between 0 and +2 mV on the schematic.
cmp_clk couples 1.87 fF into cmp_xp and 1.68 fF into cmp_op, against 0.20 and 0.36 fF into cmp_xn
and cmp_on. With those two capacitors tied to vss the threshold moves to between -6 and -4 mV, and
with every coupling of the four differential pairs made equal it lies between -2 and 0 mV. cmp_xp is
the top track of the comparator_n row's drain channel, and the track above it, the bottom one of the
comparator_p row's gate channel, is cmp_clk. The layout script leaves an empty track either side of
a balanced couple within a channel, but none at the channel's edge. Making cmp_clk a quiet net moved
the threshold to between +30 and +32 mV and was taken back.

Until the coupling from dac_holdb to dac_cp was removed, it hid this offset. In a copy of the
calibration deck of sample 2 of that ``signoff run``, the 21.8 fF from dac_holdb to dac_cp, put back, raised vatt
at the comparator's decision by 33 mV (from +17.3 to +50.0 mV at trim 100100), about the
comparator's offset, and the search then ended one code lower. The search reads vatt after 66
clocks of integration, where one trim code moves it by about 77 mV, so the offset holds the trim
about 0.4 of a code high.

The comparator's layout is not changed here. One or two empty tracks above the top couple of each
channel, tried in copies of the layout script, took the threshold to between +20 and +22 mV and to
between +16 and +18 mV: the coupling into cmp_xp fell to 1.23 and 0.93 fF, and that into cmp_op
stayed at 1.7 fF. In the comparator_p row's gate channel cmp_clk takes the first track, cmp_op the
fourth and cmp_on the fifth. Taking the offset out needs cmp_clk shielded from both couples, for
example by a supply track beside it, and the layout's later redraw is the place for it.

Biquad without resonance when hot on a low supply
-------------------------------------------------

At ss, 85 C, 1.62 V with resistors and capacitors low, the band-pass response had no phase crossing
at codes 0 to 4. The constant-gm core holds a device's gm at 1/R, so its current rises as the mobility
and the poly fall, and the 0.6/1 um input pairs needed 0.36 V of saturation voltage on a gate-source
voltage of 0.92 V. With 0.38 V for their 4/2 um tails and 0.25 V for the ``bp`` loads, no common-mode
level of ``bp`` fitted under 1.62 V. In an operating point of the channel at code 0 (a scratch deck
through ``signoff sim`` on commit 6fad1a9) the damping unit's tail ran at 0.13 V of drain voltage
with 18.1 uA against the 34 uA of two core currents, and ``bp`` sat 357 mV under ``vcm``.

The input devices of the units and of the bias core now have four times the W/L (2.4/1 um), which
halves their overdrive. Each device of a unit has its own tail, and two copies of the core's
resistor join the two sources. The core's resistor was halved to 8.5 um, so the core still runs
about 10.5 uA at tt and sets a device's gm to 1/R1, and a unit's transconductance is 1/(2 R1) as
before, with gm times the degeneration near 1. Half of 1/gm is now poly, so the units follow the
resistor more closely. The tail bias ``M9`` and its replica ``M16`` follow the new tail and input
device, and the sinks of ``cmfb`` follow the tail's lower current density. At the same crossing the
tails now run at 0.36 V against 0.17 V of saturation voltage, and the loads at 0.44 V against 0.24 V.

The common-mode loops needed two more changes. The split tails raised the common-mode resistance of
``bp`` and the loop gain by about 6 dB, which brought the ``bp`` pole near the pole on ``vcmfb_bp``
that dominates at code 31, and the ``bp`` loop had 45.3 degrees of phase margin there at tt
(``stability`` on commit d7f5a8a). Half of C1 split to ground instead of a quarter gave 44.1
degrees, because at that code the ``bp`` pole is the second one, and was not kept. Sense pairs of
0.8 um in ``cmfb`` gave 63.2 degrees at tt, but at the hot, low-supply crossing, where ``vcm`` sits
0.24 V under the supply, their larger gate-source voltage left the sinks of ``cmfb`` in triode and
``bp`` fell to 0.72 V with no loop gain (``stability`` on commit 4a18448). The tails are now
L = 1 um at the same W/L, which lowers their output resistance, and the sense pairs 1.2 um wide.

The larger gates of the enabled units add capacitance to ``bp`` and ``lp``, so the centres fell by
about 6 % (7.78 to 67.16 MHz at tt, ``centres`` on commit 6e9fdc6), and the integrating capacitors
were sized again for equal margins on the top centre at slow_cold and the largest gap at fast_hot.
The ratio of the two is 22.9, against 22.8 before. The code steps now shrink by 3.2 % from the first
to the last at slow_cold and 1.9 % at fast_hot, against 1.5 % before, because the gate capacitors of
``slice_load`` were sized for the smaller gates. Even steps would gain under 1 % on the largest gap,
so they were left.

The figures below are from ``signoff sim`` on commit aab6f0e, with schematic blocks and the extracted
core where a bench holds the core. The centre gain
H is the gain from vi to ``bp`` at each code's centre over codes 0 to 31, read from the ``centres``
records.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ss, 85 C, 1.62 V, RC low
     - ff, 85 C, 1.62 V, RC low
   * - Lowest and highest centre (MHz)
     - 8.245 / 71.075
     - 6.694 / 57.656
     - 10.104 / 87.507
     - 9.305 / 81.862
     -
   * - Largest gap (MHz)
     - 2.058
     - 1.671
     - 2.519
     - 2.357
     -
   * - Centre gain H
     - 0.896 to 0.932
     - 0.897 to 0.930
     - 0.875 to 0.925
     - 0.862 to 0.908
     -
   * - Least phase margin (deg)
     - 59.1
     - 57.6
     - 63.2
     - 83.9
     - 72.9

The margins are 2.96 % on the top centre at slow_cold and 3.10 % on the largest gap at fast_hot.
The compression of a unit's gm at 100 mV is 0.55, 1.11 and 0.27 % at tt, slow_cold and fast_hot
(``gm_unit`` on commit d822df1), as with the first units.

The bias outputs that other blocks use moved by these amounts, read from an operating point of the
channel with the schematic core (a scratch deck through ``signoff sim``, commit 6fad1a9 before and
d822df1 after):

.. list-table::
   :header-rows: 1

   * - Output
     - tt, before / after
     - slow_cold, before / after
     - fast_hot, before / after
   * - ``isum`` (uA)
     - 10.51 / 10.37
     - 7.05 / 7.21
     - 16.12 / 15.16
   * - ``ilms`` (uA)
     - 12.41 / 12.25
     - 8.46 / 8.65
     - 18.89 / 17.75
   * - ``vcm`` (V)
     - 1.316 / 1.308
     - 1.166 / 1.176
     - 1.530 / 1.491
   * - ``vatt_cm`` (V)
     - 1.181 / 1.175
     - 1.066 / 1.074
     - 1.365 / 1.326

The currents spread less because the larger core pair runs nearer moderate inversion. The levels
that the core's own configuration holds on its bias pins were written again by the ``core_bias``
run on commit 5bdf628, with the same figures. The unit tails
now carry 23 % less than the core's current at tt (8.1 against 10.4 uA), where the first units
carried 14 % less: the replica ``M16`` has its gate at ``vcm`` while ``bp`` sits 115 mV under it,
so the shorter tails see a lower drain voltage than ``M9``. The supply current at the top code is
6.24 mA at tt (``current`` on commit d822df1).

The other benches that the change bears on read as follows (``signoff sim`` on commits d822df1 to
519d94f, which hold the circuit of aab6f0e and the same benches, schematic blocks and extracted
core):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - ss, 85 C, 1.62 V, RC low
   * - ``depth_low``, depth (dB) and settling (us)
     - 31.21 and 0.46
     - 29.35 and 0.43
     - 33.41 and 0.55
     - 36.04 and 0.54
   * - ``depth_top``, depth (dB) and settling (us)
     - 27.32 and 0.57
     - 25.26 and 0.61
     - not run
     - not run
   * - ``passband``, lowest / highest gain (dB)
     - -0.41 / +0.22
     - -0.53 / +0.28
     - -0.40 / +0.07
     - -0.54 / -0.12
   * - ``startup``, slowest line (us)
     - 4.68
     - 5.23
     - 3.88
     - 2.59

``depth_top`` at slow_cold fell from 26.21 dB (CI run of cb40d6c) to 25.26 dB, 0.26 dB over the
25 dB that the project keeps against the 20 dB limit. ``notch`` at tt fell from 30.09 to 28.84 dB and
settles in 0.36 us (``signoff sim`` on commit 693aeca), so the stretch row of 30 dB at tt is now
missed. ``model_check`` at tt reads 36.45 dB for the channel extrapolated to a zero step, against
37.05 before, and the model is within 0.47 dB of it (same commit). Why the depths fell was not looked
into. The model's parameters were not made again, and the model still agrees within 0.47 dB.

With the start-up device left out (the planted fault, applied to a copy of commit aab6f0e)
``startup`` reads 22.62 us at tt, the record's length, because the start held in the zero-current
state never settles.

At ss, 85 C, 1.62 V with RC low ``vcm`` is still 1.380 V, 0.24 V under the supply, because the bias
makes it from the core current through a resistor and a diode, both of which rise there. The units
and loads fit, but the sense pairs of ``cmfb`` have little room. A ``vcm`` taken from the supply
would give room at the low-supply crossings, but it would move ``vcm`` for every block, and it was
not built.

Merged slices with the kit's poly resistors
-------------------------------------------

The first ``depth_low`` runs of the degenerated units read 1.90 dB at tt and 1.87 dB at ss, 85 C,
1.62 V with RC low (``signoff sim`` on commit aab6f0e). The transient benches merge the slices that
switch together into one instance of m equal to their count, and the kit's poly resistors ignore m
in ngspice: one resistor with m = 4 passed the current of one, so a merged group kept the
degeneration of a single unit while its devices took four times the current, and its transconductance
at 10 MHz read 37.1 uS against 88.2 uS for four separate units (a scratch deck at tt). The merge in
``benches/tran.py`` now gives each group a copy of the slice whose ``gm_cell`` holds one resistor for
each merged unit. ``depth_low`` then reads 31.21 dB and settles in 0.46 us at tt, and 36.04 dB and
0.54 us at the crossing (``signoff sim`` on commit d822df1, schematic blocks and extracted core). The
``.ac`` benches keep every slice and were not affected.

Steered summer on a hot 1.62 V supply
-------------------------------------

With the steered summer and the degenerated units together, ``make crossed`` read 20.10 dB for
``depth_low`` at ff, 85 C, 1.62 V with RC low and 22.60 dB at ss, 85 C, 1.62 V with RC low, where the
loop drove vatt 325 mV and 181 mV from cal_done, near the end of its range (``make crossed`` on
commit 50c1806). Three causes were found, and each was mended in turn:

- The steering gates followed the output's common mode, which falls with the supply, while the
  band-pass pair's sources sit a gate-source voltage under ``bp``. The pair kept 0.18 V of
  drain-source voltage against 0.15 V of saturation voltage, so the tone's peaks took it into
  triode and its gain fell. The diodes M27 and M28 are now narrower (3 um) and the follower M29
  wider (40 um), which lifts the gates by about 0.1 V and gives the pair 0.26 V there. ``depth_low``
  then read 24.17 and 32.05 dB at the two crossings.
- The gain-control pair M11 and M12 had 37 mV of drain-source voltage at ss, 85 C, 1.62 V, because
  vatt's common mode rises when hot while the PMOS diodes M21 and M22 needed about 0.98 V, and the
  mirrors M23 and M24 sat in triode under the raised gates. The slope of the gain law fell from
  1.47/V at tt to about 0.5/V there (block runs of the summer on commit 50c1806). M21 to M24 are now three times wider at the same ratio.
- The raised gates left the dump devices less room with the notch off, and the biquad's larger input
  devices load ``vi`` more at 264 MHz, so the passband's lowest gain read -1.01 dB at ff, 85 C,
  1.62 V, RC low and about -0.8 dB at slow_cold. R3 is now 1.89 um instead of 1.97 um, which raises
  the gain with the notch off by about 0.2 dB.

With all three, ``depth_low`` reads 26.20 dB at ff, 85 C, 1.62 V, RC low and 35.04 dB at ss, 85 C,
1.62 V, RC low, the passband's lowest gain -0.91 and -0.62 dB there and -0.62 dB at slow_cold
(``signoff sim`` on the tree of commit b6bc6ef). The gain that the loop needs still varies with the
corner (a band-pass to vi gain ratio at vatt = 0 from 0.99 to 1.16 over the corners and crossings, in
block runs of the summer on commit 50c1806), because the band-pass pair and the vi pair differ in device, length and
degeneration. A band-pass pair made as a ratioed copy of the vi pair would hold that ratio by the
poly's ratio. It is not built.

Midway depth after the degenerated units
----------------------------------------

``depth_mid`` read 13.00 dB at tt (``signoff sim`` on commit f417b10), where the limit is 13. At the
midway tone the residual was mostly in quadrature, as the band-pass copy's own phase off its centre
sets it, and that phase grows with Q. The degenerated units have a higher output resistance, which
damps the biquad less, so Q had risen from 0.79 to 0.86 (the model's fit at tt, ``make
model_parameters`` on commits 59f3505 and 50c1806). C1 is now smaller and C2 larger at about the same
product (the MIM sides 18.12 and 14.78 um on ``bp``, 41.65 um on ``lp``), which brings Q back to 0.79
at tt (0.786 to 0.796 over the three corners, ``make model_parameters`` on commit 11eef63). ``depth_mid`` reads 13.62, 13.37 and 13.73 dB at tt, slow_cold and fast_hot, the top centre at
slow_cold 57.44 MHz and the largest gap at fast_hot 2.502 MHz (``signoff sim`` on the tree of commit
d3713ef).

Model agreement at fast_hot
---------------------------

With the steered summer and the degenerated units the channel's depth at code 15, extrapolated to a
zero step, is 45.50, 38.47 and 49.85 dB at tt, slow_cold and fast_hot, where it was 37.05, 33.43 and
40.51 dB, and the model reads 46.83, 37.82 and 59.25 dB (CI run of commit 57f73c6). At fast_hot the
two are 9.40 dB apart, against the 2 dB allowed. The channel's residual there holds about 0.2 % of the
tone in phase with the notch-off output that the model's does not, and at a depth near 50 dB that
alone is several dB. The model run at the channel's own steps reads the same, so the extrapolation is
not the cause. The missing term was not found, and the row is listed in ``signoff/pending``
(``model/README.md``, Agreement).
