# OpenSTA on the routed interface logic at one Liberty corner, run as:
# FLOW_RESULTS=DIR FLOW_CORNER=slow|fast sta -no_splash -exit scripts/flow_sta.tcl
set libraries {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_100C_1v95.lib
}
set results $env(FLOW_RESULTS)
set ::flow_corner $env(FLOW_CORNER)

read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $libraries $::flow_corner]
read_verilog $results/6_final.v
link_design sram16x16_ctrl
read_spef $results/6_final.spef
read_sdc [file join [file dirname [info script]] .. flow constraint.sdc]
set_propagated_clock [all_clocks]

check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay max -to [get_ports {addr_q* din_q* we_q}] -format end -digits 4 -group_path_count 30
puts "corner $::flow_corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
