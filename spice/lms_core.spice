.subckt lms_core vdd vss ibias bp_p bp_n out_p out_n vatt_p vatt_n vatt_cm
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_zero int_reset lms_hold cmp_clk cmp_out

* product current into the integrator, a positive product sinks from vatt_n
xmult vdd vss ibias bp_p bp_n out_p out_n vatt_cm cal_zero lms_hold vatt_p vatt_n dump iref multiplier

xint vdd vss ibias vatt_p vatt_n vatt_cm int_reset lms_hold dump integrator

* the trim reference is the replica current of the multiplier, so the LSB follows its gain
xdac vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 trim_half lms_hold vatt_p vatt_n dump trim_dac

xcmp vdd vss vatt_p vatt_n cmp_clk cmp_out comparator

.ends lms_core
