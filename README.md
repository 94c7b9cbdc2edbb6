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

Every figure below is from the schematic (no layout is drawn yet) and from the sign-off benches. The tt, slow_cold and fast_hot corners are those of the locked limits. Figures come from the CI run of commit 5b8b021 (`signoff run`, whole, in a clean clone). Where the measurement code of that commit stopped without a figure, the figure was read from the same run's record by the measurement code of the next commit, and is marked (r). The slow_cold record of `depth_low` and `depth_mid` was too short for that code, so those two figures come from `signoff sim` reruns of the next commit, marked (s), and so do the start-up figures, whose bench was rewritten after that run.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Depth at the centre of code 15, 100 mV (notch) | at least 20 dB | 36.5 | 28.7 (r) | 33.7 (r) | met |
| Lowest code centre | at most 12 MHz | 8.34 | 6.57 | 10.10 | met |
| Highest code centre | at least 56 MHz | 70.80 | 56.02 | 87.15 | met, 0.03 % margin |
| Largest gap between centres | at most 2.6 MHz | 2.08 | 1.64 | 2.599 | met, 0.05 % margin |
| Depth at the lowest code centre, after calibration | at least 20 dB | 39.8 (r) | 33.5 (s) | 28.3 | met on the schematic |
| Depth at the top code centre, after calibration | at least 20 dB | 36.0 | 27.7 (r) | 33.5 (r) | met on the schematic |
| Depth midway between the two lowest centres | at least 13 dB | 16.3 (r) | 15.9 (s) | 18.6 | met |
| Settling at the lowest code | at most 2 us | 0.31 (r) | not settled | 1.17 | open |
| Settling at the top code | at most 2 us | 0.11 | not settled | not measured | open |
| Passband gain, notch off, 1 to 264 MHz, lowest | at least -1 dB | -0.21 | +0.44 | -1.96 | open |
| Passband gain, notch off, 1 to 264 MHz, highest | at most +1 dB | +0.12 | +0.92 | -1.71 | met |
| Supply current at the top code | at most 7 mA (tt) | 6.53 | | | met |
| Least phase margin of the common-mode loops | at least 45 deg | 72.6 | 84.7 | 84.3 | met, biquad loops only |
| Bias start-up after the supply ramp, slower of two ramps | at most 20 us | 0.088 (s) | 0.168 (s) | 0.057 (s) | met |
| Loop offset before and after trim, 12 samples | stretch | -126 to +76 and -10.6 to +10.7 mV2 | | | printed |
| Depth at code 15, typical | stretch, at least 30 dB | 36.5 | | | met |
| Input noise, 1 to 80 MHz | stretch, at most 30 nV/rtHz | 445 | 234 | 516 | missed |
| Logic bench failures, reset unknowns | 0 | 0 and 0 | | | met |

The 20 mV depth on mismatch samples and the model's agreement need the Verilog-A model, and the logic's slack and routing need its flow; none of these is built yet, and `signoff/pending` lists them with the rows above that are open. The spectrum below is the output of the tt notch record of that CI run, with the notch off and with the loop settled, drawn by `pohtra/spectrum.py` (the same plot that `make main` writes).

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
