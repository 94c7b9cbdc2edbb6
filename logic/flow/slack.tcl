define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# A name that the SDC misses is only a warning and leaves its port untimed, so the session stops
# on any message but the one for rst_n, which has a bound of its own and no input delay.
set ::clock_tree_built 1
sta::redirect_string_begin
source $::env(POHTRA_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose
set messages [string trim [sta::redirect_string_end]]
set expected "Warning: There is 1 input port missing set_input_delay.\n  rst_n"
if {$messages ne $expected} {
    error "the constraints leave more than rst_n out:\n$messages"
}

# worst slack at each corner
set lines {}
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -$side -corner $corner]
        lappend lines [format "%s %s %.4f" $corner $check $slack]
    }
}
set report [open $::env(REPORTS_DIR)/7_slack.rpt w]
puts $report [join $lines \n]
close $report
