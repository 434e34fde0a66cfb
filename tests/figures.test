# scripts/figures.tcl on made-up logs
package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts figures.tcl]

proc reduce {log args} {
    set file [makeFile $log run.log]
    set ::env(FIGURES_LOG) $file
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    unset ::env(FIGURES_LOG)
    return [list $status $output]
}

set log {
Circuit: * write bench
flip_1_ns = 0.320
flip_0_ns = 0.287
"settled_1_pct = 99.9"
settled_0_pct = 99.2
cell_start_1 = 1.7
cell_end_1 = 1.6
cell_start_2 = -1.7
cell_end_2 = 1.5
cell_start_3 = 1.7
cell_end_3 = -0.2
}

test figures-max-min {worst of two directions} -body {
    reduce $log flip_ns=max:flip_*_ns settled_pct=min:settled_*_pct
} -result {0 {flip_ns = 0.32
settled_pct = 99.2}}

test figures-order {the worst is found whichever comes first} -body {
    set swapped [string map {"flip_1_ns = 0.320" "flip_1_ns = 0.287" "flip_0_ns = 0.287" "flip_0_ns = 0.320"} $log]
    reduce $swapped flip_ns=max:flip_1_ns,flip_0_ns
} -result {0 {flip_ns = 0.32}}

test figures-negative {a negative item is the smallest} -body {
    reduce "a_1 = 2.0\na_2 = -3.5\n" m=min:a_*
} -result {0 {m = -3.5}}

test figures-flips {cells whose sign changed} -body {
    reduce $log upsets=flips:cell
} -result {0 {upsets = 2}}

test figures-no-match {a rule with no item fails} -body {
    lindex [reduce $log flip_ns=max:flop_*] 0
} -result 1

test figures-garbled {an item that is no number fails} -body {
    lindex [reduce "flip_1_ns = 0.3x\n" flip_ns=max:flip_*] 0
} -result 1

test figures-half-pair {a start without its end fails} -body {
    lindex [reduce "cell_start_1 = 1.0\n" upsets=flips:cell] 0
} -result 1

test figures-no-log {a missing log fails} -body {
    set ::env(FIGURES_LOG) /nonexistent/run.log
    set status [catch {exec tclsh $::script a=max:b 2>@1}]
    unset ::env(FIGURES_LOG)
    set status
} -result 1

cleanupTests
