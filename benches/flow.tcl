#!/usr/bin/env tclsh
# Flow bench: the interface logic through the stock OpenROAD flow, timed at the slow and fast corners
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_figures.tcl]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

proc read_text {file} {
    if {![file exists $file]} {
        fail "no $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set dir [file normalize $env(SIGNOFF_DIR)]
set work [file join $dir orfs]
set results [file join $work results sky130hd sram16x16_ctrl base]
set reports [file join $work reports sky130hd sram16x16_ctrl base]
set logs [file join $work logs sky130hd sram16x16_ctrl base]

# flow
if {[catch {exec tclsh [file join $root flow run.tcl] $work >@ stdout 2>@ stderr}]} {
    fail "the flow failed"
}

# timing, one corner loaded at a time
set setup {}
set hold {}
foreach corner {slow fast} {
    set log [file join $dir sta_$corner.log]
    set env(FLOW_RESULTS) $results
    set env(FLOW_CORNER) $corner
    if {[catch {exec sta -no_splash -exit [file join $root scripts flow_sta.tcl] > $log 2>@1}]} {
        fail "OpenSTA failed at the $corner corner, see $log"
    }
    set text [read_text $log]
    set problems [sta_problems $text]
    if {[llength $problems] > 0} {
        fail "$corner corner: [join $problems {; }]"
    }
    if {[catch {
        lappend setup [worst_slack $text max]
        lappend hold [worst_slack $text min]
    } message]} {
        fail "$corner corner: $message"
    }
}

# routing DRC and antennas
set antenna_log [file join $dir antennas.log]
set script [file join $dir antennas.tcl]
set handle [open $script w]
puts $handle "read_db [file join $results 6_final.odb]"
puts $handle "check_antennas -verbose"
close $handle
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script > $antenna_log 2>@1}]} {
    fail "check_antennas failed, see $antenna_log"
}
if {[catch {
    set drc [route_violations [read_text [file join $logs 5_2_route.log]]]
    set entries [drc_entries [read_text [file join $reports 5_route_drc.rpt]]]
    set antennas [antenna_violations [read_text $antenna_log]]
} message]} {
    fail $message
}
if {$entries != $drc} {
    fail "the router counts $drc violations and its report lists $entries"
}

# routed netlist for the macro benches
set kit_cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
if {[catch {exec tclsh [file join $root scripts ctrl_netlist.tcl] [file join $results 6_final.v] \
        [file join $results 6_final.spef] $kit_cells [file join $dir sram16x16_ctrl.sp] >@ stdout 2>@ stderr}]} {
    fail "no SPICE netlist from the routed design"
}

puts "violations = [expr {$drc + $antennas}]"
puts "setup_slack_ns = [format %.4f [worst_of $setup]]"
puts "hold_slack_ns = [format %.4f [worst_of $hold]]"
