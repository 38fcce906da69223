# tmctl timing at one corner
# Read the corner's settings
foreach name {FLOW_ODB FLOW_LIB FLOW_RCX FLOW_SDC FLOW_CORNER FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}

# Load the routed layout and the corner's Liberty
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract the wires with the corner's RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Check the layout's antennas
set antennas [check_antennas]

# Report the worst paths and the electrical violators
report_checks -path_delay min_max
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count slack and violations
# The report above must come first, because the fanout count crashes while no report has built its checker.
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e-3} { error "no timed path at $::env(FLOW_CORNER)" }
}
puts [format "flow-corner %s setup %.4f hold %.4f slew %d cap %d fanout %d antenna %d" \
    $::env(FLOW_CORNER) [expr {$setup * 1e9}] [expr {$hold * 1e9}] \
    [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] \
    [sta::max_fanout_violation_count] $antennas]
