#!/usr/bin/env tclsh
# Logic bench: reset test and self-checking testbench in Icarus, run in $SIGNOFF_DIR.
# Usage: tclsh benches/logic.tcl ?PARAMS?   (default model/params/tt.params)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_figures.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Runs one tool with its output in a log; a non-zero exit or an error line from Icarus fails.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed ($message), see $log:\n[tail $log]"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(ERROR|FATAL|.*: error:).*$} $text line]} {
        fail "[file tail [lindex $args 0]]: $line"
    }
    return $text
}

proc tail {log} {
    if {[catch {open $log r} handle]} {
        return ""
    }
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $lines end-19 end] \n]
}

# setting up
foreach variable {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($variable)]} {
        fail "$variable is not set"
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
foreach file {primitives.v sky130_fd_sc_hd.v} {
    if {![file isfile [file join $kit $file]]} {
        fail "kit Verilog [file join $kit $file] missing"
    }
}
set cells [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]

if {[llength $argv] > 1} {
    fail "usage: tclsh benches/logic.tcl ?PARAMS?"
}
set params_file [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root model params tt.params]}]]
if {[catch {logic::sample_ns [logic::read_params $params_file]} sample_ns]} {
    fail $sample_ns
}
puts [format "dout sampled %.3f ns after each clock edge" $sample_ns]

# The kit's Verilog is read as its functional view, without power pins or timing checks.
set iverilog [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -Wno-timescale]
set ctrl [file join $root rtl sram16x16_ctrl.sv]

# reset test
run [file join $dir reset_compile.log] {*}$iverilog -s reset_tb -o [file join $dir reset.vvp] \
    {*}$cells $ctrl [file join $root tb reset_tb.sv]
set reset_log [run [file join $dir reset.log] vvp -n [file join $dir reset.vvp]]

# testbench around the model
set model [file join $root model sram16x16.sv]
if {![file isfile $model]} {
    fail "model $model missing"
}
run [file join $dir bench_compile.log] {*}$iverilog -s sram16x16_tb -o [file join $dir bench.vvp] \
    {*}$cells $ctrl $model [file join $root tb sram16x16_tb.sv]
set bench_log [run [file join $dir bench.log] vvp -n [file join $dir bench.vvp] \
    +params=$params_file +sample_ns=$sample_ns]

# figures
if {[catch {
    set unknown [logic::figure $reset_log unknown_outputs]
    set failures [logic::figure $bench_log failures]
} message]} {
    fail $message
}
foreach line [split $reset_log\n$bench_log \n] {
    if {[regexp {^(reset case|march|read after|random|ce low|reset:|dout moved|accesses:)} $line]} {
        puts $line
    }
}
puts "unknown_outputs = $unknown"
puts "failures = $failures"
