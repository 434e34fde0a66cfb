# benches/offset.sp on stand-in cells whose sense amplifier has a known input offset (mV), taken as
# v(bl) - v(blb) at which dout turns from 0 to 1. The offset may differ with the state that the
# output latch held when sae rose.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root benches offset.sp]

# kit cells and idle column cells
proc periphery {} {
    return [join [list \
        ".subckt sky130_fd_sc_hd__inv_2 a vgnd vnb vpb vpwr y" \
        "B1 y_s vgnd V = v(vpwr, vgnd) * 0.5 * (1 - tanh((v(a, vgnd) - v(vpwr, vgnd) / 2) * 20))" \
        "R1 y_s y 100" ".ends" \
        ".subckt sky130_fd_sc_hd__dfxtp_1 clk d vgnd vnb vpb vpwr q" "C1 d vgnd 2f" "R1 q vgnd 1meg" ".ends" \
        ".subckt bitcell bl blb wl vdd vss" "R1 q vss 1meg" "R2 qb vss 1meg" ".ends" \
        ".subckt precharge bl blb pre_n vdd" "R1 pre_n vdd 1meg" ".ends" \
        ".subckt write_driver bl blb din wen vdd vss" "R1 din vss 1meg" ".ends"] \n]
}

# Sense amplifier with offset from_0 (q low at sae rise) or from_1 (q high). Node s holds q while
# sae is low and freezes while it is high, so a decision does not move its own threshold.
proc sense_amp {from_0 from_1 {dout "v(q)"}} {
    set gate "0.5 * (1 + tanh((v(sae) - 0.9) * 20))"
    set offset "($from_0 + ($from_1 - $from_0) * v(s) / v(vdd)) * 1e-3"
    set target "v(vdd) * 0.5 * (1 + tanh((v(bl) - v(blb) - $offset) * 1e5))"
    return [join [list \
        ".subckt sense_amp bl blb sae dout vdd vss" \
        "Bs vss s I = 1m * (1 - $gate) * (v(q) - v(s))" "Cs s vss 10f" \
        "Bq vss q I = 1m * $gate * ($target - v(q))" "Cq q vss 10f" \
        "Bqn qn_s vss V = v(vdd) - v(q)" "Rqn qn_s qn 1k" \
        "Bdout dout_s vss V = $dout" "Rdout dout_s dout 100" \
        ".ends"] \n]
}

proc run_offset {cells} {
    set handle [open $::deck]
    set lines [split [read $handle] \n]
    close $handle
    set dir [makeDirectory offset_run]
    set handle [open [file join $dir run.sp] w]
    puts $handle "* offset bench on stand-in cells"
    puts $handle ".param vdd=1.8"
    puts $handle $cells
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    set here [pwd]
    cd $dir
    set ::env(ROOT) $::root
    catch {exec taskset -c 0 ngspice -b run.sp 2>@1} log
    cd $here
    return $log
}

proc figures {log args} {
    lmap name $args {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            return "no $name"
        }
        set value
    }
}

# within the final 0.125 mV bracket
proc near {values expected} {
    foreach value $values target $expected {
        if {abs($value - $target) > 0.125} { return $values }
    }
    return ok
}

test offset-bench-positive {a +7.1 mV offset} -body {
    set log [run_offset "[periphery]\n[sense_amp 7.1 7.1]"]
    near [figures $log offset_from_0_mv offset_from_1_mv offset_mv] {7.1 7.1 7.1}
} -result ok

test offset-bench-negative {a -12.1 mV offset} -body {
    set log [run_offset "[periphery]\n[sense_amp -12.1 -12.1]"]
    near [figures $log offset_from_0_mv offset_from_1_mv offset_mv] {-12.1 -12.1 -12.1}
} -result ok

test offset-bench-state {each search starts from its own state, in both orders} -body {
    lmap {from_0 from_1 worse} {5.1 -9.1 -9.1 -9.1 5.1 -9.1 9.3 -2.1 9.3} {
        set log [run_offset "[periphery]\n[sense_amp $from_0 $from_1]"]
        near [figures $log offset_from_0_mv offset_from_1_mv offset_mv offset_mid_mv] \
            [list $from_0 $from_1 $worse [expr {($from_0 + $from_1) / 2}]]
    }
} -result {ok ok ok}

# A latch that keeps its old word over a 14 mV band must fail the 1 mV gap row.
test offset-bench-gap {a 14 mV gap between the histories, in both orders} -body {
    lmap {from_0 from_1} {5.1 -8.9 -8.9 5.1} {
        set gap [figures [run_offset "[periphery]\n[sense_amp $from_0 $from_1]"] offset_gap_mv]
        list [near $gap 14.0] [expr {$gap > 1}]
    }
} -result {{ok 1} {ok 1}}

test offset-bench-no-gap {equal histories give no gap} -body {
    near [figures [run_offset "[periphery]\n[sense_amp -3.6 -3.6]"] offset_gap_mv offset_mid_mv] {0 -3.6}
} -result ok

test offset-bench-stuck {dout stuck low or high gives no offset} -body {
    lmap level {0 1.8} {
        figures [run_offset "[periphery]\n[sense_amp 0 0 $level]"] offset_mv offset_gap_mv
    }
} -result {{no offset_mv} {no offset_mv}}

test offset-bench-one-state-stuck {a search that leaves its range from one state gives no offset} -body {
    lmap {from_0 from_1} {3.1 70 -70 3.1} {
        figures [run_offset "[periphery]\n[sense_amp $from_0 $from_1]"] offset_mv
    }
} -result {{no offset_mv} {no offset_mv}}

test offset-bench-missing-cell {no sense amplifier or no inverter, no offset} -body {
    set rest [join [lrange [split [periphery] \n] 4 end] \n]
    list \
        [figures [run_offset [periphery]] offset_mv] \
        [figures [run_offset "$rest\n[sense_amp 7.1 7.1]"] offset_mv]
} -result {{no offset_mv} {no offset_mv}}

cleanupTests
