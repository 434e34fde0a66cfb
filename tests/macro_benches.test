# scripts/macro_benches.tcl: stimulus times keep their edges at any time in the run
package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts macro_benches.tcl]]
set argv [list [makeDirectory decks]]
source $script

# times of a PWL in seconds, from its "t v" pairs
proc pwl_times {pwl} {
    regexp {^PWL\((.*)\)$} $pwl -> body
    set times {}
    foreach {time value} $body {
        lappend times [expr {double($time)}]
    }
    return $times
}

# a bit that toggles in cycle k, one value list a cycle
proc toggled_at {k count} {
    lmap c [lsearch -all [lrepeat $count 0] 0] { expr {$c >= $k} }
}

test macro-benches-edge-kept {a 100 ps edge stays 100 ps long far past 1 us} -body {
    lmap k {3 123 1001} {
        lassign [lrange [pwl_times [pwl [toggled_at $k [expr {$k + 2}]]]] 1 2] start end
        expr {abs(($end - $start) - 100e-12) < 1e-15}
    }
} -result {1 1 1}

test macro-benches-edge-times {the edge starts half a period ahead of the clock edge of its cycle} -body {
    lmap k {2 124} {
        set start [lindex [pwl_times [pwl [toggled_at $k [expr {$k + 1}]]]] 1]
        expr {abs($start - ([clk_edge $k] - 5e-9)) < 1e-15}
    }
} -result {1 1}

test macro-benches-times-rise {every PWL time rises, with toggles late in a long run} -body {
    set values {}
    for {set c 0} {$c < 400} {incr c} { lappend values [expr {($c / 3) % 2}] }
    set times [pwl_times [pwl $values]]
    set ok 1
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} { set ok 0 }
    }
    list [llength $times] $ok
} -result {267 1}

cleanupTests
