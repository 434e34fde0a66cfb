#!/usr/bin/env tclsh
# Usage: tclsh flow/run.tcl WORK_DIR [VARIABLE=VALUE ...]
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_DIR \[VARIABLE=VALUE ...\]"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 2
    }
}

set work [file normalize [lindex $argv 0]]
set config [file normalize [file join [file dirname [info script]] config.mk]]
file delete -force $work
file mkdir $work

# One thread, so that two runs give the same netlist.
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
    FLOW_VARIANT=base NUM_CORES=1 {*}[lrange $argv 1 end] finish]
if {[catch {exec {*}$command > [file join $work flow.log] 2>@1} message]} {
    puts stderr "flow: make failed, see [file join $work flow.log]"
    exit 1
}
set final [file join $work results sky130hd sram16x16_ctrl base 6_final.v]
if {![file exists $final]} {
    puts stderr "flow: no $final"
    exit 1
}
puts "flow: $final"
