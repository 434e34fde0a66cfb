#!/usr/bin/env tclsh
# Runs every tests/*.test and ends with a plain count line.
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set passed 0
set failed 0
foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    catch {exec tclsh $file 2>@1} log
    puts $log
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} { incr failed $skip }
    } else {
        puts "no summary from [file tail $file]"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
