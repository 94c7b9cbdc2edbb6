* one notch channel as the Verilog-A model, with the ports of spice/pohtra.spice
* The deck loads the compiled model with pre_osdi and gives the card pohtra_channel its parameters.

.subckt pohtra vdd vss in_p in_n out_p out_n
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_zero int_reset lms_hold notch_on cmp_clk cmp_out
nchannel vdd vss in_p in_n out_p out_n
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_zero int_reset lms_hold notch_on cmp_clk cmp_out vatt_p vatt_n
+ pohtra_channel
.ends pohtra
