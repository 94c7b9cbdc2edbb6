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

## Results

Every figure below comes from one CI run of d11e038 (`.ci/run`, whole, on a clean clone, on 8 cores, with no other simulation running). Every bench that holds `lms_core` simulates the drawn core's extracted netlist (capacitance only), and the other blocks are schematics. The tt, slow_cold and fast_hot corners are those of the locked limits. That run took 26.4 minutes and 177.8 minutes of tool processor time, and ended SIGNOFF OPEN for both configurations: every row that failed is listed in `signoff/pending`, and the planted faults failed their rows. The design is that of 8ff9a0f, whose run gave the same figures but took 33.5 and 225.6 minutes (`doc/design_notes.rst`, CI time).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Depth at the centre of code 15, 100 mV (notch) | at least 20 dB | 30.0 | 28.2 | 32.0 |
| Lowest code centre | at most 12 MHz | 8.17 | 6.55 | 10.02 |
| Highest code centre | at least 56 MHz | 71.65 | 57.47 | 87.81 |
| Largest gap between centres | at most 2.6 MHz | 2.055 | 1.646 | 2.523 |
| Depth at the lowest code centre, extracted core | at least 20 dB | 31.9 | 29.9 | 34.6 |
| Depth at the top code centre, extracted core | at least 20 dB | 27.9 | 26.2 | 29.8 |
| Depth midway between the two lowest centres | at least 13 dB | 13.89 | 13.51 | 14.71 |
| Settling at the lowest code | at most 2 us | 0.43 | 0.41 | 0.53 |
| Settling at the top code | at most 2 us | 0.55 | 0.60 | 0.41 |
| Passband gain, notch off, 1 to 264 MHz, lowest | at least -1 dB | -0.16 | -0.36 | -0.07 |
| Passband gain, notch off, 1 to 264 MHz, highest | at most +1 dB | +0.41 | +0.39 | +0.35 |
| Supply current at the top code | at most 7 mA (tt) | 6.56 | | |
| Bias start-up, slowest line, three starts | at most 20 us | 5.02 | 5.81 | 3.90 |
| Input noise, 1 to 80 MHz (ngspice input-referred) | stretch, at most 30 nV/rtHz | 271 | 206 | 281 |
| Least phase margin, every loop | at least 45 deg | 62.5 | 63.8 | 55.5 |
| Logic bench failures, reset unknowns | 0 | 0 and 0 | | |

The 20 mV depth on the mismatch samples and the model's agreement need the Verilog-A model, and the logic's slack and routing need its flow. Neither is built yet, and `signoff/pending` lists them with the project's own open items. The margins the design aims at (25 dB of depth at every corner, 1 % on each centre row, 0.3 dB on the passband) are reached: the least are 26.2 dB (top code at slow_cold), 2.6 % (top centre at slow_cold), 3.0 % (largest gap at fast_hot) and 0.59 dB (highest passband gain at tt). The stretch depth of 30 dB at typical is missed by 0.01 dB (29.99). The loop offset over 12 mismatch samples at tt, in the same run, is -129.1 to +159.5 mV2 before trim and -7.5 to +9.6 mV2 after it. `make mismatch` gives the spread at slow_cold and fast_hot on the same design (`doc/mismatch.rst`), and `make crossed` the shortest bench of each block at four crossed corners (`doc/crossed_corners.rst`), where two cases fail and are listed.

The noise row is ngspice's input-referred density, the output noise over the gain with the notch on, which near the notch divides by a small gain. The `noise` bench also prints `vn_output_nv`, the output noise over the gain with the notch disabled: 25.5, 25.4 and 26.7 nV/rtHz at tt, slow_cold and fast_hot in the same run. Both are estimates from `.noise`, because ngspice has no periodic noise analysis.

The spectrum below is the output of the tt `notch` record of the same CI run (schematic blocks, extracted core), with the notch disabled and with the loop settled, drawn by `pohtra/spectrum.py` through `python3 -m pohtra.post depth ... --plot` (the same plot that `make main` writes). With the loop settled the third harmonic of the tone, near 116 MHz, reads -52.1 dBV, 27.4 dB above its level with the notch disabled (-79.5 dBV) and 2.3 dB under the residual tone (-49.8 dBV), read from the same spectra. Its cause was not examined, and no row of the specification measures it.

![Output spectrum at tt, code 15](doc/notch_spectrum_tt.png)

## Use

Two commands set up and check a clone on a machine with the tools below:

| Command | What it does |
|---|---|
| `make main` | Builds the netlists, the drawn core and the logic, runs the whole channel at typical with the logic in Icarus (the `notch` bench), and writes `build/main/notch_spectrum.png`, the output spectrum with the notch off and settled |
| `make test` | Runs the tests of the measurement code (pytest) |

`.ci/run` installs the Python packages in `requirements.txt`, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and ends with its wall time and the processor time of all the tools it ran, which bounds the sum of the simulation times.

Runs that no row names, and sweeps too long for CI, are make targets. Their results are recorded in `doc/`.

| Target | Run |
|---|---|
| `make layout` | Draws `lms_core` in Magic into `build/layout/` and writes `doc/lms_core_layout.png` |
| `make crossed` | The shortest bench of each block at four crossings of the supply, temperature and process ranges (`benches/crossed.toml`) |
| `make mismatch` | The core's 12 mismatch samples at slow_cold and fast_hot |
| `make step_check` | `depth_low` as CI runs it and with the time step held from the start |
| `make gated` | The notch gated one symbol in three |
| `make gm_unit` | gm of one unit transconductor against amplitude |

The project needs ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every bench against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: bias_gm, gm_cell, slice_load, cmfb, incouple, summer, multiplier, integrator, trim_dac, comparator |
| `spice/` | Levels above, hand-written SPICE: biquad, lms_core, pohtra |
| `layout/` | The Magic script that draws lms_core, and its picture script |
| `logic/` | pohtra_ctrl in SystemVerilog, its testbenches and the d_cosim wrapper (see `logic/README.md`) |
| `benches/` | ngspice benches and the transient bench script |
| `pohtra/` | Python measurement code (depth, settling, centres, passband, start-up, spectrum plot) |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | Tests of the measurement code, their cases, and the planted faults |
| `doc/` | Design review table and design notes |

Built netlists, run folders and waveforms stay in `build/` and are not committed.
