# pohtra

pohtra is a tunable notch filter for the I/Q baseband of a multi-band OFDM ultra-wideband receiver, on SKY130 at 1.8 V. It removes a narrowband interferer that lies anywhere from 12 to 56 MHz after downconversion. The receiver places two identical channels, one on I and one on Q, between its low-pass filter and its VGA.

Each channel subtracts a band-pass copy of its input from the input itself. The band-pass path is a fully differential OTA-C biquad with Q near 0.8, tuned by a 5-bit thermometer bank of unit transconductors (32 codes, 2 MHz apart at typical). An analog LMS loop multiplies the band-pass copy by the residue at the output and integrates the product onto the gain control (vatt) of the subtracting transconductor, so the residue settles where it no longer correlates with the copy. At start-up a successive-approximation search nulls the loop's own offset with a 6-bit trim DAC and a StrongARM comparator, because on weak interferers that offset limits the depth.

```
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
```

The multiplier, integrator, trim DAC and comparator form the core, `lms_core`. It is drawn in Magic by one script (`layout/lms_core.tcl`), and every bench that holds the core simulates its extracted netlist (capacitance only).

![lms_core as drawn](doc/lms_core_layout.png)

The picture is written by `layout/lms_core_png.py` when `make layout` runs.

A Verilog-A model of one channel (`model/pohtra_model.va`, for OpenVAF) carries the loop's terms that set its depth, with its parameters from block runs at each corner, and is held to the transistors within 2 dB by `model_check`. It gives the 20 mV depth of each mismatch sample and the records too long for CI (`model/README.md`). The logic goes through the stock OpenROAD flow on sky130hd (`logic/README.md`).

## Results

Every figure below comes from one CI run of 57f73c6 (`.ci/run`, whole, on a clean clone, on 8 cores, with no other simulation running). Every bench that holds `lms_core` simulates the drawn core's extracted netlist (capacitance only), and the other blocks are schematics. The tt, slow_cold and fast_hot corners are those of the locked limits. That run took 22.8 minutes and 143.2 minutes of tool processor time. The channel's configuration ended SIGNOFF FAIL on one row, model_agreement at fast_hot, with its three planted faults caught; that row is now listed in `signoff/pending`, so the same run reads SIGNOFF OPEN. The core's configuration ended SIGNOFF PASS with its planted fault caught. The CI run of 9aaf73c, whose circuits and benches are the same and whose pending list holds that row, printed the same figures, ended SIGNOFF OPEN for the channel and SIGNOFF PASS for the core, and took 16.1 minutes and 97.3 processor-minutes.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Depth at the centre of code 15, 100 mV (notch) | at least 20 dB | 31.61 | 29.57 | 33.60 |
| Third harmonic with the loop settled, code 15, 100 mV (the project's own row) | at most -45 dBc | -49.11 | -46.23 | -51.77 |
| Lowest code centre | at most 12 MHz | 8.21 | 6.67 | 10.04 |
| Highest code centre | at least 56 MHz | 70.71 | 57.44 | 86.92 |
| Largest gap between centres | at most 2.6 MHz | 2.049 | 1.666 | 2.503 |
| Depth at the lowest code centre, extracted core | at least 20 dB | 32.94 | 30.57 | 34.17 |
| Depth at the top code centre, extracted core | at least 20 dB | 32.52 | 29.93 | 33.85 |
| Depth midway between the two lowest centres | at least 13 dB | 13.57 | 13.31 | 13.74 |
| Depth of a 20 mV tone, 12 mismatch samples calibrated at the same temperature and supply, model with each sample's residual | at least 12 dB | 17.87 to 38.03 | | |
| The same on the core's own configuration, 12 samples calibrated at the same temperature and supply, bias pins held at `bias_gm`'s levels | at least 12 dB | 16.59 to 41.59 | | |
| Settling at the lowest code | at most 2 us | 0.15 | 0.25 | 0.33 |
| Settling at the top code | at most 2 us | 0.45 | 0.39 | 0.79 |
| Passband gain, notch off, 1 to 264 MHz, lowest | at least -1 dB | -0.51 | -0.62 | -0.60 |
| Passband gain, notch off, 1 to 264 MHz, highest | at most +1 dB | +0.25 | +0.37 | -0.05 |
| Supply current at the top code | at most 7 mA (tt) | 5.99 | | |
| Bias start-up, slowest line, three starts | at most 20 us | 4.67 | 5.22 | 3.87 |
| Least phase margin, every loop | at least 45 deg | 59.7 | 58.2 | 62.7 |
| Model against transistors, settled depth at code 15, 100 mV | at most 2 dB | 1.33 | 0.64 | 9.40, missed |
| Logic bench failures, reset unknowns | 0 | 0 and 0 | | |
| Logic setup and hold slack (slow and fast corners, 5 % derate), route violations | at least 0 ns, 0 | 9.975 ns, 0.104 ns, 0 | | |
| Input noise, 1 to 80 MHz (ngspice input-referred) | stretch, at most 30 nV/rtHz | 649 | 4262 | 335 |
| Depth at the centre of code 15, 100 mV | stretch, at least 30 dB (tt) | 31.61 | | |

The transient depths are lower bounds set by the simulator's step rather than by the circuit. The benches hold ngspice's step to a sixteenth of the tone period, at which the trapezoidal rule puts about 1.2 degrees of numerical phase on the biquad's copy. The settling times of the table are read to within 1 dB of that step-limited depth, so the circuit takes longer to come within 1 dB of its own depth. `model_check` runs its channel transient at two steps and extrapolates to a zero step: the channel then reads 45.50, 38.47 and 49.85 dB at the centre of code 15, and the model 46.83, 37.82 and 59.25 dB. At fast_hot the two are 9.4 dB apart, because the channel's residual there, 0.32 % of the tone, is three times the model's, and a term that the model lacks at that level was not found (`signoff/pending`, `model/README.md`). The summer's band-pass path leads its vi path by about 0.15 degrees at the tone, which cancels part of the step's numerical lag, so part of the depth gained at a sixteenth of the period is the bench's own (`doc/design_notes.rst`, "Band-pass pair distortion").

The loop offset over 12 mismatch samples at tt, in the same run, is -46.2 to +127.1 mV2 before trim and +1.6 to +21.5 mV2 after it, with trim codes 27 to 34 and the multiplier's gain 325 to 454 uA/V2. The offsets after trim lean positive because the drawn comparator decides about 29 mV off centre (`doc/datasheet.rst`, Known limits). The core's own configuration holds the core's bias pins at the current and levels that `bias_gm` gives it at the corner (`make core_bias`): -105.7 to +129.8 mV2 before trim, -1.8 to +25.0 after, trim codes 28 to 36 and 421 to 434 uA/V2. Each depth bench also prints vatt's excursion from cal_done to the settled window, so that a loop that does not move is seen: -122 to +49 mV over the benches and corners. `make mismatch` gives the spread at slow_cold and fast_hot (`doc/mismatch.rst`, an earlier run), and `make crossed` the shortest bench of each block at four crossed corners (`doc/crossed_corners.rst`), where every figure meets its row.

Both CI runs meet the 25 minutes and 150 processor-minutes aimed at on this machine, the run of 57f73c6 with 2.2 minutes and 6.8 processor-minutes to spare and that of 9aaf73c with 8.9 and 52.7; why the second ran a third faster with nothing else running was not looked into. The transient benches simulate the biquad's parallel slices as one instance for each group whose enables move together, and the two configurations run at once (`doc/design_notes.rst`, CI time). Machines differ: a clean clone of 8df2f8c took 36.2 minutes and 247.9 processor-minutes on another 8-core machine, where it took 26.4 and 177.8 here, and at that ratio this run would take about 31 minutes and 200 processor-minutes there (an estimate, not a run).

The noise row is ngspice's input-referred density, the output noise over the gain with the notch on, which near the notch divides by a small gain; with the deeper notch of the steered summer it reads 649, 4262 and 335 nV/rtHz. The `noise` bench also prints `vn_output_nv`, the output noise over the gain with the notch disabled: 28.7, 26.8 and 31.4 nV/rtHz at tt, slow_cold and fast_hot in the same run. Both are estimates from `.noise`, because ngspice has no periodic noise analysis.

The spectrum below is the output of the tt `notch` record of the same CI run, with the notch disabled and with the loop settled, drawn by `pohtra/spectrum.py` through `make plots`. With the loop settled the third harmonic of the tone reads 49.1 dB under the input tone. It comes from the summer's band-pass path, now a degenerated pair whose gain is set by steering its signal current (`doc/design_notes.rst`, "Band-pass pair distortion"); before, the pair had no degeneration and the figure was 32.1 dB under the tone. A 200 mV tone is run by `make linearity` (`doc/datasheet.rst`).

![Output spectrum at tt, code 15](doc/notch_spectrum_tt.png)

## Use

Two commands set up and check a clone on a machine with the tools below:

| Command | What it does |
|---|---|
| `make main` | Builds the netlists, the drawn core and the logic, runs the whole channel at typical with the logic in Icarus (the `notch` bench), and writes `build/main/notch_spectrum.png`, the output spectrum with the notch off and settled |
| `make test` | Runs the tests of the measurement code (pytest) |

`.ci/run` installs the Python packages in `requirements.txt`, builds everything from source, runs `make test`, runs `signoff run` on every configuration in `signoff/` at once and prints each one's report when it ends, prints `signoff/pending`, and ends with its wall time and the processor time of all the tools it ran, which bounds the sum of the simulation times.

Runs that no row names, and sweeps too long for CI, are make targets. Their results are recorded in `doc/`.

| Target | Run |
|---|---|
| `make layout` | Draws `lms_core` in Magic into `build/layout/` and writes `doc/lms_core_layout.png` |
| `make crossed` | The shortest bench of each block at four crossings of the supply, temperature and process ranges (`benches/crossed.toml`) |
| `make linearity` | Depth and third harmonic of a 200 mV tone at the centre of code 15 and of the top code, at tt |
| `make mismatch` | The core's 12 mismatch samples at slow_cold and fast_hot |
| `make step_check` | `depth_low` at tt with the time step CI uses and with half of it |
| `make gated` | The notch gated one symbol in three |
| `make gm_unit` | gm of one unit transconductor against amplitude |
| `make flow` | pohtra_ctrl through the stock OpenROAD flow on sky130hd into `build/flow/` (`logic/README.md`) |
| `make model` | Compiles the Verilog-A model into `build/model/` |
| `make model_records` | The model's records at tt: depth against frequency over codes 15 and 16, depth against amplitude from 5 to 200 mV, and the calibration through the logic with a 100 mV tone present (`model/README.md`) |
| `make model_parameters` | The model's parameters at the three corners from block runs, into `model/parameters_CORNER.json`, which `depth_small` reads |
| `make core_bias` | The current and levels that `bias_gm` gives the drawn core at the three corners, into `model/core_bias_CORNER.json`, which the core's own `depth_small` reads |
| `make plots` | The datasheet's plots in `doc/`, from the run folders of a `signoff run` (`RUN=build/signoff/pohtra` by default) and the model's frequency record |

The project needs ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every bench against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: bias_gm, gm_cell, slice_load, cmfb, incouple, summer, multiplier, integrator, trim_dac, comparator |
| `spice/` | Levels above, hand-written SPICE: biquad, lms_core, pohtra |
| `layout/` | The Magic script that draws lms_core, and its picture script |
| `logic/` | pohtra_ctrl in SystemVerilog, its testbenches, the d_cosim wrapper and its OpenROAD flow (see `logic/README.md`) |
| `model/` | The Verilog-A model of one channel, its wrapper, its parameters at the three corners and its records' configuration (see `model/README.md`) |
| `benches/` | ngspice benches, the transient bench script and `model_check` |
| `pohtra/` | Python measurement code (depth, settling, centres, passband, start-up, spectrum plot), the model's block runs and the datasheet's plots |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | Tests of the measurement code, their cases, and the planted faults |
| `doc/` | Datasheet, design review table and design notes |

Built netlists, run folders and waveforms stay in `build/` and are not committed.
