# pohtra_ctrl

pohtra_ctrl is the logic of one pohtra channel. It decodes the tuning code into thermometer lines, runs the successive-approximation search that trims the offset of the LMS loop, and sequences the notch path and the hold of the integrator. It is synthesisable SystemVerilog in `pohtra_ctrl.sv`, and runs on the 33 MHz receiver clock (528 MHz / 16). Every output comes straight from a flip-flop.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 33 MHz receiver clock |
| rst_n | input | Asynchronous assert, synchronous release |
| code[4:0] | input | Tuning code from the receiver |
| notch_req | input | The receiver asks for the notch (low between interfered symbols) |
| cal_req | input | A rising edge repeats the calibration |
| cmp_out | input | Comparator decision, 1 when vatt_p > vatt_n at the strobe |
| therm[30:0] | output | Thermometer lines, therm[k] = (code > k) |
| trim[5:0] | output | Trim DAC code, offset binary, 100000 is zero current |
| trim_half | output | Half-LSB cell, on during the search only |
| cal_zero | output | Shorts both multiplier inputs during calibration |
| int_reset | output | Shorts the integrating capacitor |
| lms_hold | output | Steers the multiplier and DAC currents away from the integrator |
| notch_on | output | Enables the band-pass path of the summer |
| cmp_clk | output | Comparator strobe, evaluating while high |
| cal_done | output | Calibration finished, trim held |

## Reset and start

rst_n resets every flip-flop at once and is released through a two-stage synchroniser. The outputs then hold the values below until the calibration starts, 660 clocks (20 us) after rst_n is released. The delay lets the bias settle before the offset is measured. It is the parameter StartDelay, which the product leaves at 660. The depth benches compile a copy with a shorter delay, because they start from a settled operating point and not from a supply ramp.

| Output | Value after reset |
|---|---|
| therm | 0 until two equal samples of code have been taken |
| trim | 100000 |
| cal_zero, int_reset, lms_hold | 1 |
| trim_half, notch_on, cmp_clk, cal_done | 0 |

## Calibration

During the search cal_zero and trim_half are high, notch_on is low, and the trim starts at 100000. Each bit, from bit 5 down, is tested in 76 clocks.

| Clocks | int_reset | lms_hold | cmp_clk | Step |
|---|---|---|---|---|
| 8 | 1 | 1 | 0 | Bit under test set, integrator reset |
| 66 | 0 | 0 | 0 | Multiplier and DAC currents integrated for 2 us |
| 1 | 0 | 1 | 1 | Strobe |
| 1 | 0 | 1 | 0 | cmp_out read on the clock edge that ends this clock |

A cmp_out of 1 means that the net current was positive, so the code is too high and the bit is cleared. Otherwise the bit is kept. The search takes 456 clocks. trim_half lowers (vatt_p - vatt_n) by half an LSB during the search, so the residual left after it turns off lies within plus or minus half an LSB.

When the search ends, trim_half and cal_zero fall and int_reset rises on the same edge. int_reset is held for 48 clocks (1.45 us), at least four time constants of the multiplier's input coupling at the slowest corner, so that any product left on the coupling capacitors by a tone present during calibration decays. int_reset then falls and cal_done rises, and the loop starts from a reset integrator. A whole calibration takes 504 clocks.

A rising edge of cal_req starts the calibration again on the second clock edge after it. The trim restarts at 100000 and cal_done stays low until the new calibration ends. An edge during a calibration restarts it, and an edge during the start delay is ignored, because the bias may not have settled yet. cal_req, notch_req and code are taken to be synchronous to clk, as they come from the receiver.

## Notch sequencing

After calibration notch_on follows notch_req, which is sampled once on clk. When notch_req rises, notch_on rises on the second clock edge after it and lms_hold is released two clocks after notch_on. When notch_req falls, lms_hold rises on the second clock edge after it and notch_on falls one clock later. A request too short to release lms_hold still raises notch_on, and a short gap in the request raises lms_hold and may leave notch_on on. In every case notch_on is on for two clocks before lms_hold is released, and lms_hold is high for one clock before notch_on falls. A calibration started during the notch drops notch_on and raises lms_hold on the same edge, which is harmless because int_reset rises on that edge too.

## Thermometer decode

therm is registered. A new code reaches therm only when two successive samples of code agree, so that bits caught in the middle of a change never reach the slices. therm follows a change of code on the second clock edge.

## Co-simulation

`benches/ctrl_cosim.inc` holds the subcircuit `ctrl_cosim`, which joins the logic to ngspice through adc_bridge inputs (threshold at half of {vdd}), one d_cosim instance and dac_bridge outputs with 100 ps edges. The d_cosim instance runs `build/logic/pohtra_ctrl.vvp`, which `make logic` builds from `pohtra_ctrl_cosim.sv` with Icarus. The ports of the subcircuit are listed in one line at the top of the include.

The wrapper takes the inputs as one vector. Its outputs are split into therm (31 bits) and the other controls (13 bits), because the Icarus shim of d_cosim keeps each port in one 32-bit word, and a wider port hangs ngspice. The first node of each bracketed list in the instance is the most significant bit of the vector.

The following limits of d_cosim with Icarus were seen with ngspice 45 on this machine:

- One ngspice process can run the Icarus design once. A second analysis in the same process, after `reset` or an `alterparam`, finds no ports and prints "This VVP simulation has already run and can not be reused".
- Two Icarus d_cosim instances in one circuit crash ngspice.
- In batch mode, a `.tran` line together with a `run` in a `.control` block runs the analysis twice, and the second run fails as above. The analysis is started once, from the `.control` block.

`logic/cosim_check.sp` checks the bridge alone. It runs the logic for the start delay, a calibration and one notch request, with a current into 1 pF standing in for the loop (10.3 LSB of offset) and a flip-flop on its sign standing in for the comparator. It reads back the final trim, the thermometer count for code 22 (10110, which reads 13 if the bit order is reversed), the start delay, the search and settling lengths and the two notch lags.

## Testbenches

Each command runs from the project root, writes under `build/logic/` or under `$SIGNOFF_DIR` when that is set, and prints no figure and exits non-zero when a tool is missing, the compile fails, or the testbench ends without its count.

| Command | Figure | Contents |
|---|---|---|
| `python3 logic/run_bench.py bench` | failures | Self-checking testbench `tb/pohtra_ctrl_tb.sv` around a model of the loop |
| `python3 logic/run_bench.py reset` | unknowns | Reset test `tb/pohtra_ctrl_reset_tb.sv` |
| `python3 logic/run_bench.py cosim` | mismatches | Bridge check in ngspice, not a product bench |

The model in the self-checking testbench integrates offset + (trim - 32) - trim_half/2, in LSB per clock, while int_reset and lms_hold are both low, and its comparator latches the sign of the result on the rising edge of cmp_clk. The testbench counts one failure for each check below that does not hold.

| Check | Cases |
|---|---|
| Start delay | 660 clocks from the release of rst_n to the rise of trim_half, outputs unchanged meanwhile, a cal_req pulse in the delay ignored |
| Sequence | Every output against the table above for every clock of each calibration, including the search length, the release of cal_zero with int_reset still high, and the 48-clock wait |
| Residual | 20 offsets from -30.7 to +30.3 LSB end within plus or minus half an LSB, and offsets of +40 and -40 LSB end at trim 0 and 63 |
| cal_req | Repeat on each edge, start two clocks after the edge, no repeat while cal_req is held high, restart in the middle of a search |
| Thermometer | Every code, in a scrambled order |
| Notch order | Both edges of notch_req, short requests and gaps, 40 gated symbols (312.5 ns high in 937.5 ns, not aligned to clk), notch_req already high when a calibration ends, lags of notch_on and lms_hold after notch_req within two clocks, trim and calibration outputs steady meanwhile |
| Reset | Outputs at their reset values 2 ns after rst_n falls in the middle of a search, and a full calibration after the release |

The reset test samples every output 1 ns after rst_n falls and then in the middle of each clock, through the start delay, the first calibration and 40 more clocks. It counts each output bit that was ever x or z.

`tests/faults/sar_wrong_decision.patch` is a deliberate test bug for the self-checking testbench. Applied to a copy with `patch -p1`, it makes the SAR keep a bit on the wrong comparator decision.
## Physical flow

`python3 logic/run_flow.py [WORK]` (or `make flow`) runs `logic/flow/run.sh`. That script takes pohtra_ctrl through the stock OpenROAD flow in `$FLOW_HOME` on sky130hd (synthesis, floorplan, placement, clock tree, routing and the flow's final report) and then times the routed design in a fresh OpenROAD session. The work folder is `$SIGNOFF_DIR` under signoff and `build/flow/` otherwise. The command prints `setup_slack_ns`, `hold_slack_ns` (each the worse of the two corners, with the 5 % derate) and `route_violations` (from the detailed router's report, which must agree with its log). It prints no figure and exits non-zero when a tool is missing, the flow fails, or a report or a line it reads is missing or cannot be parsed. The timing session also stops when the SDC leaves any port except rst_n without a delay, because the timer only warns about a name that matches nothing.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) | The flow repairs both corners. The kit has no view at 1.98 V |
| Derate | 5 %, early and late, in the SDC | The flow repairs against it |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `post_cts.tcl` | Port budgets count from the registers' mean clock arrival, which exists only after the tree is built, so the SDC is sourced again and timing is repaired there |
| HOLD_SLACK_MARGIN | 0.1 ns | Hold margin at the fast corner |
| SYNTH_ARGS | -noabc | Without it adders on sky130hd become slow ripple chains |
| OR_SEED | 7 | The router's only seed, fixed so that runs repeat |
| NUM_CORES, TMPDIR | 2, /tmp | yosys-abc needs a temporary folder it can write |

| Port | Budget from the mean clock arrival |
|---|---|
| clk | 30.30 ns (33 MHz) |
| code, notch_req, cal_req | input at most 10 ns, at least 0 |
| cmp_out | input at most 15 ns, at least 0 |
| outputs | output at most 10 ns, at least 0, 50 fF each |
| rst_n | at most 10 ns, ignoring clock latency, no hold check |

In the CI run of commit 2de30a9 the flow gave the figures below, in 176 s of wall time and 234 s of
processor time on two cores, beside the analog benches.

| Figure | Result | Limit |
|---|---|---|
| Setup slack | 9.975 ns (fast corner, set by the rst_n bound; the worst register path, cmp_out to trim[4], had 13.26 ns at the slow corner in a `signoff sim` run of logic_flow on the same RTL) | at least 0 |
| Hold slack | 0.104 ns (fast corner) | at least 0 |
| Route violations | 0 | 0 |
| Cells | 509, 105 of them tap cells, 4,417 um2 of cells on a 9,037 um2 die | |
