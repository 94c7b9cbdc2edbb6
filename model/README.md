# pohtra model

`pohtra_model.va` is a Verilog-A model of one pohtra channel, the notch and its LMS loop, for OpenVAF. `pohtra.spice` wraps it in a subcircuit `pohtra` with the ports of `spice/pohtra.spice`, so a deck that includes the wrapper in place of the channel runs the model under the same harness and logic, d_cosim included. The deck loads the compiled model with `pre_osdi` in its `.control` block and gives the card `pohtra_channel` its parameters, which `Parameters.card()` in `pohtra/model.py` writes. vatt is brought out to the wrapper's internal nodes `vatt_p` and `vatt_n`, where the benches probe the channel's.

Every parameter comes from block runs at the corner of the bench that uses it (`pohtra.model.block_parameters`), on the netlists that signoff supplies, so the core is the extracted one.

## Equations

Differential quantities are single nodes inside the model. Digital inputs are read against vdd/2 through a tanh 20 mV wide, and every transconductor that compresses follows `knee * tanh(x / knee)`.

| Block | Law |
|---|---|
| Input coupling | vi = input_gain · (in_p − in_n), input_cap from each input pin to vss |
| Biquad | C1 dbp/dt = gm1 vi − gm2 bp − gm4 lp, C2 dlp/dt = gm3 bp, each term through the unit's tanh law, with ω0 = 2π · centre_step · (base_units + number of thermometer lines high), Q = quality, centre gain centre_gain and lp/bp = lp_ratio at ω0; one further pole (excess_pole) on bp |
| Summer | out = vi_gain (1 + vi_slope vatt)(1 + vi_off_step while the notch is off) · vi through a pole (vi_pole) − notch_on · (bp_gain0 + bp_gain1 vatt + bp_gain2 vatt² + bp_gain3 vatt³) · tanh law of bp (bp_knee) through a pole (bp_pole) |
| Multiplier | I = mult_gain · (p · bp_m · out + offset + dac), where bp_m is bp through a tanh law (mult_knee) and a pole (mult_pole), p is 1 with cal_zero low and leak with cal_zero high, and offset is offset_run or offset_cal |
| Trim DAC | dac = Σ trim_wk (trimk − bit k of 100000) + trim_half_w · trim_half |
| Integrator | int_cap dvatt/dt = (1 − lms_hold) I − int_leak vatt, shorted through reset_res while int_reset is high, and held within ±att_limit by a clamp of clamp_cond that turns on over clamp_width |
| Comparator | cmp_out = vdd · (1 + tanh((vatt − cmp_offset) / cmp_width)) / 2 |

The multiplier's input high-pass and the comparator's clocked latch are not modelled: the coupling corner sits below 1 MHz, and the logic reads cmp_out only while lms_hold holds vatt. The comparator's offset is not extracted and is left at zero.

## Parameters and their block runs

| Parameters | Block run |
|---|---|
| input_gain, input_cap, centre_step, base_units, quality, centre_gain, lp_ratio, excess_pole | `.ac` of the channel (the deck of the centres) at the code and its neighbour, logic held in its state after calibration with the integrator in reset; the biquad's response over 1/1.6 to 1.6 times the centre is fitted with the natural frequency set by the phase-zero centre |
| unit_knee | DC transfer of one gm_cell unit biased from bias_gm, ±0.2 V |
| vi_gain, vi_slope, vi_off_step, vi_pole, bp_gain0 to bp_gain3, bp_pole, bp_knee | summer biased from bias_gm, loaded by the next stage and by lms_core, with vi, bp and vatt driven apart: `.ac` at the tone for vatt from −0.3 to +0.3 V and with the notch off, and an operating point for each bp level up to ±0.2 V |
| offset_run, offset_cal, trim_w0 to trim_w5, trim_half_w, int_leak, int_cap | lms_core biased from bias_gm with vatt held at zero by a servo whose error is low-passed over 10^9 s: its current at each trim bit and cal_zero state, and the admittance of vatt at 10 Hz and 1 MHz |
| mult_gain, mult_pole, mult_knee, leak | the same core in a transient at the tone with the servo frozen: the slope of vatt for out in phase and in quadrature with bp, both signs, at the channel's bp amplitude and at a fifth of it, and with cal_zero high |

The offsets and trim steps are in mV² at the multiplier's pins (the `_mv2` fields), and the gain and capacitance are the true ones. `depth_small` gives the gain with the capacitance taken as 0.33 pF and at 20 MHz, in phase, so `Parameters.with_sample(gain_ua_v2, offset_mv2)` converts its figures before they replace a sample's core.

## Use

`pohtra.model.settled_depth(parameters, amplitude)` runs the model with the logic held by sources in its state after calibration (trim 100000), releases the integrator from reset with the tone on, drops the notch after at least eight loop time constants, and reads the record with `pohtra.depth.measure`. It returns the depth and vatt's excursion from the release to the settled window. The step is held to 1/128 of the tone period.

| Command | Run |
|---|---|
| `python3 benches/model_check.py` (bench `model_check`) | Block runs at the corner, then the model and the channel (transistors, extracted core) on the same stimulus at the centre of code 15, 100 mV; prints `model_check.depth_error_db` |
| `make model` | Compiles the model into `build/model/` |
| `make model_frequency` | Depth of a 100 mV tone against frequency on codes 15 and 16 at tt, `build/model/depth_frequency.csv` |
| `make model_amplitude` | Depth against the tone's amplitude from 5 to 200 mV at the centre of code 15 at tt, `build/model/depth_amplitude.csv` |
| `make model_calibration` | The logic's calibration through d_cosim with the model and a 100 mV tone present, then the notch; prints the trim code, the residual loop offset and the settled depth |
| `make model_records` | The three records |
| `make model_parameters` | Block runs at tt, slow_cold and fast_hot, written to `model/parameters_CORNER.json` |
| `make core_bias` | The current and levels that `bias_gm` gives the drawn core at tt, slow_cold and fast_hot, written to `model/core_bias_CORNER.json` for the core's own configuration, whose `depth_small` holds the core's bias pins with sources |

`depth_small` runs the model once for each mismatch sample, at 20 mV at the centre of code 15, with the sample's own conversion gain and residual offset in place of the core's. The other parameters come from `model/parameters_CORNER.json`, because repeating the block runs for every sample would cost about 1.5 processor-minutes a sample. Those files are generated by `make model_parameters` and are committed with it; each names the run that made it in its `made_by` entry, and must be made again after any change to the channel's blocks.

## Time step of the depth transients

The depth of a settled transient depends on the time step, because the trapezoidal rule warps the biquad's resonance and so adds a phase error at the tone that the loop cannot null. With the logic held static at tt, code 15, 100 mV, the step held to 1/16, 1/32, 1/64 and 1/128 of the tone period gave these depths:

| Step | 1/16 | 1/32 | 1/64 | 1/128 | 1/256 |
|---|---|---|---|---|---|
| Channel (dB) | 29.26 | 34.32 | 36.19 | 36.72 | |
| Model (dB) | 29.23 | 34.08 | 35.87 | 36.44 | 36.57 |

The error falls as the square of the step in both. `model_check` therefore runs the channel at 1/16 and 1/32 and the model at 1/64 and 1/128, and extrapolates the settled ratio of vout to vin to a zero step as (4 fine − coarse) / 3. For the channel this gives 37.05 dB from 1/16 and 1/32, and 36.91 dB from 1/64 and 1/128. The series comes from `signoff sim` runs of the same stimulus with the integrator released at 0.3 us, where `model_check` releases it at 0.2 us.

## Agreement

The code is 15 because a whole-channel transient there costs about half of one at the top code, which keeps the bench between 4 and 5 minutes of tool time at each corner. The terms that set the depth at the top code (the multiplier's pole, the summer's phase between its paths, the compression) are all present at code 15 too, where the multiplier lags by 18 to 24 degrees.

Figures of `model_check` in the CI run of commit 57f73c6, with the steered summer and the degenerated units:

| Corner | Model (dB) | Transistors (dB) | Error (dB) |
|---|---|---|---|
| tt | 46.83 | 45.50 | 1.33 |
| slow_cold | 37.82 | 38.47 | 0.64 |
| fast_hot | 59.25 | 49.85 | 9.40, missed |

vatt settles at −15.8, +49.5 and −76.8 mV in the model and at −28.3, +36.1 and −95.7 mV in the channel. At fast_hot the channel's residual extrapolated to a zero step is 0.32 % of the tone (0.00215 in phase with the notch-off output and 0.00240 in quadrature) and the model's 0.11 % (−0.00023 and 0.00111), so the channel holds an in-phase residual of about 0.2 % that the model lacks. At that depth a difference of 0.08 % of the tone is 2 dB. Running the model at the channel's own steps (1/16 and 1/32) gave 58.88 dB, 9.04 dB from the channel (`signoff sim` of a copy of `model_check` on commit 57f73c6), so the gap is not the extrapolation. The term was not found, and the row is listed in `signoff/pending`.

Earlier, on the tree of commit 8df2f8c with the former summer, the model and the channel read 36.64 and 37.05, 32.52 and 33.43, and 40.75 and 40.51 dB at tt, slow_cold and fast_hot.

Without the vi path's gain step with the notch off (+9.3 % at tt, +7.0 % at slow_cold, +13.4 % at fast_hot with the former summer, because its band-pass pair's output conductance loaded the summer's resistors only while it conducted), the model read 1.18, 1.49 and 0.85 dB shallower than the channel. The steered band-pass path sends its whole current to the dump devices with the notch off. With dump devices of L = 0.2 um the step was -3.7 % at tt (`model_check` on commit cbb6eb4, 0.16 dB of error), and with those of L = 0.5 um it is +1.6 % (`model_check` on commit 2cbb289, 1.31 dB of error at tt).

The model still reads shallower than the channel at tt and slow_cold. At tt the channel's settled residual lies 61 degrees from bp and the model's 70 degrees, as if the channel's multiplier lagged by about 29 degrees where its block run gives 20. The cause was not found. A DC product of the output's third harmonic (2.7 mV in both) with a third harmonic made inside the multiplier would act this way, and the model carries the multiplier's only through its tanh law.

## Records at tt

From `make model_frequency`, `make model_amplitude` and `make model_calibration` run as `signoff sim model/records.toml ... --corner tt` on the same tree.

| Amplitude (mV) | 5 | 10 | 20 | 30 | 50 | 70 | 100 | 140 | 200 |
|---|---|---|---|---|---|---|---|---|---|
| Depth (dB) | 19.41 | 27.05 | 37.07 | 40.51 | 40.23 | 38.81 | 36.44 | 33.21 | 28.76 |

Below 20 mV the integrator's finite gain limits the depth (its DC loop gain falls as the square of the amplitude), and above 50 mV the compression of the summer's band-pass pair does. These runs hold the trim at 100000, where the nominal core's offset is 0.001 mV².

Over codes 15 and 16 (centres 38.856 and 40.839 MHz in the model), the depth peaks at 46.1 and 48.9 dB a little off each centre, and midway between the centres (39.847 MHz) reads 25.3 dB on code 15 and 32.8 dB on code 16.

The calibration through the logic with a 100 mV tone present ended at trim 100000 with 0.001 mV² of loop offset left, and the notch then settled to 36.45 dB. The tone leaked through cal_zero amounts to 0.37 mV² (0.016 % of the open product), under the half LSB of 12.9 mV². With the offset set to +300 and −150 mV² in a copy of the parameters, the search ended at codes 010100 and 100110 with −8.7 and +4.4 mV² left.
