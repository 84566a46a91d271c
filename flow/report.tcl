# Controller slack at one library corner
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIB)

# The tree is built: port budgets take their reference pin from it.
set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "library: $::env(LIB)"
# Every endpoint constrained, no combinational loop, no clock unpropagated: check_setup
# returns 1 when clean.
if {![check_setup -verbose]} {
    error "check_setup: constraints incomplete (above)"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_clock_skew
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "$name: no constrained path ($slack)"
    }
    puts [format "%s = %.4f" $name $slack]
}

puts "antenna_violations = [check_antennas]"
