# scripts/flow_figures.tcl on flow, OpenSTA and OpenROAD logs with known answers
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_figures.tcl]

proc case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# slacks
test slack_setup {setup slack of the fast corner} -body {
    worst_slack [case flow_sta_fast.log] max
} -result 0.0426
test slack_hold {hold slack of the fast corner} -body {
    worst_slack [case flow_sta_fast.log] min
} -result 0.2408
test slack_slow {setup and hold of the slow corner} -body {
    list [worst_slack [case flow_sta_slow.log] max] [worst_slack [case flow_sta_slow.log] min]
} -result {0.1118 0.9299}
test slack_missing {no worst slack line fails} -body {
    worst_slack [string map {"worst slack min" "slack"} [case flow_sta_fast.log]] min
} -returnCodes error -match glob -result {0 worst slack min lines*}
test slack_garbled {a worst slack that is not a number fails} -body {
    worst_slack [string map {"max 0.0426" "max INF"} [case flow_sta_fast.log]] max
} -returnCodes error -match glob -result {*not a number}
test slack_twice {two worst slack lines of one kind fail} -body {
    worst_slack "[case flow_sta_fast.log]\nworst slack max 0.5" max
} -returnCodes error -match glob -result {2 worst slack max lines*}
test slack_empty {an empty log fails} -body {
    worst_slack "" max
} -returnCodes error -match glob -result {0 worst slack max lines*}

# worst over the corners, both orders
test worst_order_1 {slow then fast} -body {
    set slow [case flow_sta_slow.log]
    set fast [case flow_sta_fast.log]
    list [worst_of [list [worst_slack $slow max] [worst_slack $fast max]]] \
        [worst_of [list [worst_slack $slow min] [worst_slack $fast min]]]
} -result {0.0426 0.2408}
test worst_order_2 {fast then slow} -body {
    set slow [case flow_sta_slow.log]
    set fast [case flow_sta_fast.log]
    list [worst_of [list [worst_slack $fast max] [worst_slack $slow max]]] \
        [worst_of [list [worst_slack $fast min] [worst_slack $slow min]]]
} -result {0.0426 0.2408}
test worst_negative {a negative slack is the worst in either order} -body {
    list [worst_of {-0.2 0.1}] [worst_of {0.1 -0.2}]
} -result {-0.2 -0.2}
test worst_none {no slack fails} -body {
    worst_of {}
} -returnCodes error -result {no slacks}

# routing and antennas
test route_last {the last iteration's count} -body {
    route_violations [case flow_route.log]
} -result 3
test route_missing {a log without a count fails} -body {
    route_violations [regsub -all -line {^.*Number of violations.*$} [case flow_route.log] ""]
} -returnCodes error -result {no violation count in the route log}
test route_garbled {a count that is not a number fails} -body {
    route_violations [string map {"violations = 3." "violations = three."} [case flow_route.log]]
} -returnCodes error -match glob -result {*not a number}
test drc_report {three entries} -body {
    list [drc_entries [case flow_drc.rpt]] [drc_entries ""]
} -result {3 0}
test antenna_nets {net violations, not pins} -body {
    antenna_violations [case flow_antennas.log]
} -result 2
test antenna_missing {a log without the pin count fails} -body {
    antenna_violations [regsub -line {^.*pin violations.*$} [case flow_antennas.log] ""]
} -returnCodes error -match glob -result {antenna check: *}
test antenna_garbled {a count that is not a number fails} -body {
    antenna_violations [string map {"Found 2 net" "Found two net"} [case flow_antennas.log]]
} -returnCodes error -match glob -result {*not a count}

# OpenSTA warnings
test sta_clean {the clk_g warning alone is expected} -body {
    sta_problems [case flow_sta_fast.log]
} -result {}
test sta_unconstrained {another unconstrained endpoint is a problem} -body {
    sta_problems [string map {"1 unconstrained endpoint.\n  clk_g" "2 unconstrained endpoints.\n  clk_g\n  din_q\[3\]"} [case flow_sta_fast.log]]
} -result {{Warning: There is 2 unconstrained endpoints. clk_g din_q[3]}}
test sta_error {an error line is a problem} -body {
    sta_problems "Error: flow/constraint.sdc, 12 unknown port\nworst slack max 0.1"
} -result {{Error: flow/constraint.sdc, 12 unknown port}}

cleanupTests
