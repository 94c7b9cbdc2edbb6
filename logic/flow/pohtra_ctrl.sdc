source /opt/signoff/sdc.tcl

current_design pohtra_ctrl

# receiver clock, 528 MHz / 16
create_clock -name clk -period [expr {1000.0 / 33.0}] [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set receiver_inputs [get_ports {code[*] notch_req cal_req}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*] notch_req cal_req cmp_out rst_n}]
set_load 0.05 [all_outputs]

# port budgets
# The receiver's registers run on the same clock, so a third of the period is left to their clock-to-output
# and wiring. cmp_out is read two edges after the strobe rises, and is held here to a single-cycle budget of
# half the period. Outputs drive analog switches, which get the last two thirds of the period to settle.
# Every minimum is zero, so hold is met without credit for the far side's clock-to-output delay.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $receiver_inputs
set_input_delay {*}$outside -min 0.0 $receiver_inputs
set_input_delay {*}$outside -max 15.0 [get_ports cmp_out]
set_input_delay {*}$outside -min 0.0 [get_ports cmp_out]
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asserted asynchronously and released through the two-stage synchroniser, so its
# arrival is bounded by its wiring alone and has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
