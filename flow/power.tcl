# Routed power at the typical corner, both clocks at 250 MHz

set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/asap7
set report $::env(POWER_REPORT)
source $::env(BUSTAR_ROOT)/flow/libraries.tcl

foreach library [bustar_libraries $platform TT] {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(BUSTAR_ROOT)/flow/bustar_ctrl.sdc
read_spef $results/6_final.spef

# Clock fdiv at its locked rate, which is the reference rate on average
create_clock -name fdiv -period 4000 [get_ports fdiv]
set_propagated_clock [all_clocks]

sta::redirect_file_begin $report
report_power
sta::redirect_file_end
