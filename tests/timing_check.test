# scripts/timing_check.tcl on made-up timing bench logs with known answers
package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts timing_check.tcl]

# A clean run, crossing times in ns: every edge but the first starts one access, reads return
# the written data and both start-ups end idle.
set clean {
    supply 1.8 edges 9
    w_clk 15.04 w_pre 15.45 w_wen 15.6 w_wlen 15.9 w_bl 16.0 w_wlr 16.3 w_wlf 18.0 w_wenf 18.4
    w_pref 18.6 w_blr 19.5 w_rst 21.0
    r_clk 25.04 r_a2 25.3 r_a3 25.35 r_la1 25.4 r_la2 25.45 r_pre 25.5 r_wlen 25.9 r_wlr 26.2
    r_sae 27.2 r_wlf 27.5 r_saef 28.0 r_split 1.75 r_splitb 1.55
    d_din 35.3 d_wen 35.6
    read_1_25 1.79 read_1_45 1.8 read_0_65 0.01 read_0_75 0.0
}
for {set edge 0} {$edge < 9} {incr edge} {
    set expected [expr {$edge > 0}]
    lappend clean accesses_$edge $expected
    foreach line {wl_en wl pre_n} { lappend clean rises_${line}_$edge $expected }
    lappend clean stray_$edge 0
}
foreach start {set opposite} {
    foreach line {go wl_en wl sae wen pre_n} { lappend clean idle_${start}_$line 0.0 }
    lappend clean idle_${start}_rst_b 1.8
}

# The log as ngspice prints it: meas times in seconds, echo and print lines. Items in `changes`
# replace those of the clean run, and a value of "drop" leaves the item out.
proc timing_log {{changes {}}} {
    set items [dict merge $::clean $changes]
    set lines [list "Circuit: timing_gen bench" "No. of Data Rows : 4082"]
    dict for {name value} $items {
        if {$value eq "drop"} continue
        if {![regexp {^-?[0-9.]+$} $value]} {
            lappend lines "$name = $value"
        } elseif {[regexp {^[wrd]_} $name] && ![string match r_split* $name]} {
            lappend lines [format "%-20s=  %e" $name [expr {$value * 1e-9}]]
        } elseif {[string match idle_* $name]} {
            lappend lines [format "%s = %e" $name $value]
        } else {
            lappend lines "$name = $value"
        }
    }
    lappend lines "startup_pulses = 0"
    return [join $lines \n]
}

proc run_check {log} {
    set file [makeFile $log run.log]
    set status [catch {exec tclsh $::script $file 2>@1} output]
    return [list $status $output]
}

proc figures {changes args} {
    lassign [run_check [timing_log $changes]] status output
    if {$status} {
        return "failed: $output"
    }
    lmap name $args {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "no $name" }
        set value
    }
}

# true when every value is within 1 ps, 0.1 mV or exactly its count
proc near {values expected} {
    foreach value $values target $expected {
        if {abs($value - $target) > 1e-3} { return "$values" }
    }
    return ok
}

test timing-clean {a clean run counts nothing} -body {
    figures {} missed extra wrong_rows read_errors startup_stuck
} -result {0 0 0 0 0}

test timing-stray-rows {unselected rows that rise are counted on every edge, the cleared one too} -body {
    list [figures {stray_0 1} wrong_rows missed extra] [figures {stray_3 2 stray_8 1} wrong_rows] \
        [figures {stray_5 1 rises_wl_5 1} wrong_rows extra]
} -result {{1 0 0} 3 {1 0}}

test timing-extra-then-missed {two accesses on one edge and none on a later one} -body {
    figures {rises_wl_en_3 2 rises_wl_3 2 rises_pre_n_3 2 rises_wl_en_5 0 rises_wl_5 0 rises_pre_n_5 0} missed extra
} -result {1 1}

test timing-missed-then-extra {the same, in the other order} -body {
    figures {rises_wl_en_3 0 rises_wl_3 0 rises_pre_n_3 0 rises_wl_en_5 2 rises_wl_5 2 rises_pre_n_5 2} missed extra
} -result {1 1}

test timing-one-line {any one line that rises twice or never is counted} -body {
    lmap line {wl_en wl pre_n} {
        list [figures [list rises_${line}_2 2] missed extra] [figures [list rises_${line}_7 0] missed extra]
    }
} -result {{{0 1} {1 0}} {{0 1} {1 0}} {{0 1} {1 0}}}

test timing-split-lines {one line short and another long on the same edge is both} -body {
    list [figures {rises_wl_en_4 2 rises_pre_n_4 0} missed extra] [figures {rises_wl_en_4 0 rises_pre_n_4 2} missed extra]
} -result {{1 1} {1 1}}

test timing-cleared-edge {an access on the edge under clear is extra} -body {
    figures {rises_wl_en_0 1 rises_wl_0 1 rises_pre_n_0 1} missed extra
} -result {0 1}

test timing-three-accesses {three accesses on one edge are two extra} -body {
    figures {rises_wl_en_8 3 rises_wl_8 3 rises_pre_n_8 3} missed extra
} -result {0 2}

test timing-slowest-decoder-node {the address margin is taken from whichever node is slowest} -body {
    lmap node {r_a2 r_a3 r_la1 r_la2} {
        near [figures [list $node 25.7] addr_margin_ns] 0.2
    }
} -result {ok ok ok ok}

test timing-phases {every phase timing against its known answer} -body {
    set names {pre_to_wlen_ns wen_to_wlen_ns bl_to_wl_ns read_wl_ns write_wl_ns wl_to_sae_ns sae_to_wl_ns
        sae_ns wl_to_wen_ns wen_to_pre_ns clk_to_wl_ns wlen_to_wl_ns restore_ns access_ns addr_margin_ns
        data_margin_ns split_mv}
    near [figures {} {*}$names] {0.4 0.3 0.3 1.3 1.7 1.0 0.3 0.8 0.4 0.2 1.16 0.3 4.46 5.96 0.45 0.3 200}
} -result ok

test timing-late-bit-line {a bit line that falls after the word line gives a negative margin} -body {
    near [figures {w_bl 16.5} bl_to_wl_ns] -0.2
} -result ok

test timing-early-release {wen falling before the word line gives a negative margin} -body {
    near [figures {w_wenf 17.8} wl_to_wen_ns wen_to_pre_ns] {-0.2 0.8}
} -result ok

test timing-read-errors {a wrong bit of either value is one error} -body {
    list [figures {read_1_45 0.2} read_errors] [figures {read_0_65 1.7} read_errors] \
        [figures {read_1_25 0.0 read_0_75 1.8} read_errors]
} -result {1 1 2}

test timing-startup {an active line at the end of a start-up is stuck, rst_b when low} -body {
    list [figures {idle_set_wl 1.8} startup_stuck] [figures {idle_opposite_rst_b 0.0} startup_stuck] \
        [figures {idle_set_go 1.8 idle_opposite_pre_n 1.7} startup_stuck]
} -result {1 1 2}

test timing-missing-items {a missing item fails and prints no figure} -body {
    lmap name {edges w_wlf r_la2 rises_pre_n_4 accesses_6 stray_2 supply read_0_65 idle_opposite_rst_b} {
        lassign [run_check [timing_log [list $name drop]]] status output
        list $status [regexp -line {^\w+ = } $output]
    }
} -result {{1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0}}

test timing-garbled-items {an item that is no number or no count fails} -body {
    lmap change {{w_bl failed} {r_a3 nan} {rises_wl_3 1.5} {rises_wl_en_2 -1} {accesses_1 x} {idle_set_sae 1.8V} {stray_4 0.5}} {
        lindex [run_check [timing_log $change]] 0
    }
} -result {1 1 1 1 1 1 1}

test timing-edges {a log without edges, or with counts past the last edge, fails} -body {
    set changes {}
    dict for {name value} $clean {
        if {[regexp {^(accesses|rises|stray)_} $name]} { lappend changes $name drop }
    }
    list [lindex [run_check [timing_log [concat $changes {edges 0}]]] 0] \
        [lindex [run_check [timing_log {edges 8}]] 0] [lindex [run_check [timing_log {edges 10}]] 0]
} -result {1 1 1}

test timing-no-log {a missing or empty log fails} -body {
    set missing [catch {exec tclsh $::script /nonexistent/run.log 2>@1}]
    list $missing [lindex [run_check ""] 0]
} -result {1 1}

cleanupTests
