# Routed timing at one library corner

set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/asap7
set report $::env(TIMING_REPORT)
set corner $::env(TIMING_CORNER)
source $::env(BUSTAR_ROOT)/flow/libraries.tcl

# Load one corner alone, so that clock latencies never mix corners
set process [dict get {slow SS fast FF} $corner]
foreach library [bustar_libraries $platform $process] {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(BUSTAR_ROOT)/flow/bustar_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Append the worst slacks, derate included
sta::redirect_file_append_begin $report
if {[file size $report] == 0} {
    report_units
}
puts "corner $corner"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
sta::redirect_file_end

# Keep unconstrained endpoints and the worst paths in the log
check_setup -verbose -unconstrained_endpoints -no_clock -loops
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
