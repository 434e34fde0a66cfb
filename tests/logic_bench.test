# scripts/logic_figures.tcl and the failing paths of benches/logic.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts logic_figures.tcl]

proc params {name} {
    logic::read_params [file join $::cases $name]
}

proc bench {args} {
    set ::env(SIGNOFF_DIR) [makeDirectory logic_run]
    set status [catch {exec tclsh [file join $::root benches logic.tcl] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

# parameter file
test logic-params-read {every line of the typical set} -body {
    set p [params logic_tt.params]
    list [dict size $p] [dict get $p sae_ns] [dict get $p offset_mv]
} -result {19 1.4 -0.5}

test logic-params-missing {a missing file fails} -body {
    params logic_nofile.params
} -returnCodes error -match glob -result {no parameter file *}

test logic-params-garbled {a value with a unit glued on fails} -body {
    params logic_garbled.params
} -returnCodes error -match glob -result {*line 7 is not a number: '1.4ns'}

test logic-params-twice {a name given twice fails} -body {
    params logic_twice.params
} -returnCodes error -match glob -result {*sets gate_ns twice}

test logic-params-empty {a file with no parameter fails} -body {
    params logic_empty.params
} -returnCodes error -match glob -result {*has no vdd_v}

# read and sample times
# The split is 40 uA / 50 fF over the 0.6 ns from the word line (0.5 + 0.3 ns) to sae (1.4 ns),
# 480 mV; with the -0.5 mV offset the rising edge takes 0.25 + 0.1 ln(1800 / 480.5) = 0.382 ns
# and the falling edge 0.2 + 0.1 ln(1800 / 479.5) = 0.332 ns.
test logic-read-known {gate, sae and the slower sense edge} -body {
    format %.3f [logic::read_ns [params logic_tt.params]]
} -result 1.932

test logic-read-fall-slower {the falling edge counts when it is the slower} -body {
    set p [params logic_tt.params]
    dict set p sense_rise_t0_ns 0.2
    dict set p sense_fall_t0_ns 0.4
    format %.4f [logic::read_ns $p]
} -result 2.0823

test logic-read-rise-slower {the rising edge counts when it is the slower} -body {
    set p [params logic_tt.params]
    dict set p sense_rise_t0_ns 0.4
    dict set p sense_fall_t0_ns 0.2
    format %.4f [logic::read_ns $p]
} -result 2.0821

test logic-read-missing {a read parameter missing fails} -body {
    logic::read_ns [dict remove [params logic_tt.params] sae_ns]
} -returnCodes error -result {parameter sae_ns missing}

test logic-read-negative {a negative delay fails} -body {
    set p [params logic_tt.params]
    dict set p gate_ns -0.15
    logic::read_ns $p
} -returnCodes error -match glob -result {parameter gate_ns is not positive*}

test logic-sample-known {sample 0.5 ns after the read time} -body {
    format %.3f [logic::sample_ns [params logic_tt.params]]
} -result 2.432

test logic-sample-late {a read time that leaves no sample in the cycle fails} -body {
    set p [params logic_tt.params]
    dict set p sae_ns 9.0
    logic::sample_ns $p
} -returnCodes error -match glob -result {read time 9.481 ns leaves no sample*}

# figure lines
test logic-figure-read {the count of its own line} -body {
    logic::figure "march: 0 failing bits\nlogic.failures = 3\nlogic.unknown_outputs = 0\n" failures
} -result 3

test logic-figure-missing {a missing line fails} -body {
    logic::figure "march: 0 failing bits\nlogic.unknown_outputs = 0\n" failures
} -returnCodes error -result {no logic.failures line}

test logic-figure-twice {a line printed twice fails} -body {
    logic::figure "logic.failures = 0\nlogic.failures = 0\n" failures
} -returnCodes error -result {logic.failures printed more than once}

test logic-figure-garbled {a value that is no count fails} -body {
    logic::figure "logic.failures = x\n" failures
} -returnCodes error -match glob -result {*is not a count}

test logic-figure-negative {a negative count fails} -body {
    logic::figure "logic.failures = -1\n" failures
} -returnCodes error -match glob -result {*is not a count}

# whole bench
test logic-bench-garbled {a garbled parameter file stops the bench before any figure} -body {
    lassign [bench [file join $cases logic_garbled.params]] status output
    list $status [regexp -line {^(failures|unknown_outputs) = } $output]
} -result {1 0}

test logic-bench-missing {a missing parameter file stops the bench before any figure} -body {
    lassign [bench [file join $cases logic_nofile.params]] status output
    list $status [regexp -line {^(failures|unknown_outputs) = } $output]
} -result {1 0}

test logic-bench-pass {the tree passes with the round typical set} -body {
    lassign [bench [file join $cases logic_tt.params]] status output
    list $status [regexp -all -line -inline {^(failures|unknown_outputs) = .*$} $output]
} -result {0 {{unknown_outputs = 0} unknown_outputs {failures = 0} failures}}

cleanupTests
