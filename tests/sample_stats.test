# scripts/sample_stats.tcl on made-up values with known answers
package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts sample_stats.tcl]

# ss: 0.4 0.5 0.6 (mean 0.5, sigma 0.1); fs_cold: 0.2 0.2 0.5 (mean 0.3, sigma 0.1732)
proc values_file {} {
    set lines [list "row,where,value,unit,netlist"]
    foreach {corner values} {ss {0.4 0.6 0.5} fs_cold {0.2 0.5 0.2}} {
        set k 1
        foreach value $values {
            lappend lines "write_flip,$corner sample $k,$value,ns,schematic"
            incr k
        }
    }
    lappend lines "write_flip,ss,0.6,ns,schematic" "read_access,ss,3.0,ns,extracted"
    lappend lines {read_snm,"tt vdd=1.62, 3sigma of 30 samples",207.2,mV,schematic}
    return [makeFile [join $lines \n] values.csv]
}

proc run_stats {args} {
    set out [file join [temporaryDirectory] stats.rst]
    file delete $out
    set status [catch {exec tclsh $::script $out "run x" {*}$args 2>@1} output]
    if {$status} { return [list $status $output] }
    set handle [open $out]
    set text [read $handle]
    close $handle
    return [list 0 $text]
}

# the table's cells of one row and corner, after the row name
proc cells {text row corner} {
    set lines [split $text \n]
    set at [lsearch -exact $lines "   * - $row"]
    while {$at >= 0} {
        if {[string trim [lindex $lines [expr {$at + 1}]]] eq "- $corner"} {
            set cells {}
            foreach line [lrange $lines [expr {$at + 2}] [expr {$at + 6}]] {
                lappend cells [string range [string trim $line] 2 end]
            }
            return $cells
        }
        set at [lsearch -exact -start [expr {$at + 1}] $lines "   * - $row"]
    }
    return "no $row at $corner"
}

test stats-upper {mean plus 4.5 sigma and the largest sample for an upper limit} -body {
    lassign [run_stats [values_file] write_flip:max] status text
    list [cells $text write_flip ss] [cells $text write_flip fs_cold]
} -result {{3 {0.5 ns} {0.1 ns} {0.95 ns} {0.6 ns}} {3 {0.3 ns} {0.173 ns} {1.079 ns} {0.5 ns}}}

test stats-lower {mean less 4.5 sigma and the smallest sample for a lower limit} -body {
    lassign [run_stats [values_file] write_flip:min] status text
    cells $text write_flip ss
} -result {3 {0.5 ns} {0.1 ns} {0.05 ns} {0.4 ns}}

test stats-missing-row {a row with no samples fails} -body {
    lassign [run_stats [values_file] read_access:max] status output
    set status
} -result 1

test stats-garbled {a garbled value fails} -body {
    set file [makeFile "row,where,value,unit,netlist\nwrite_flip,ss sample 1,0.4x,ns,schematic\nwrite_flip,ss sample 2,0.5,ns,schematic" garbled.csv]
    lassign [run_stats $file write_flip:max] status output
    set status
} -result 1

test stats-bad-request {a request without its side fails} -body {
    lassign [run_stats [values_file] write_flip] status output
    set status
} -result 1

test stats-no-file {a missing values file fails} -body {
    lassign [run_stats /nonexistent/values.csv write_flip:max] status output
    set status
} -result 1

cleanupTests
