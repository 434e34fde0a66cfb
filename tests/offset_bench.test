# benches/offset.sp on stand-in cells whose sense amplifier has a known input offset (mV), taken as
# v(bl) - v(blb) at which it turns from 0 to 1. The offset may differ with the state that the
# output latch held when sae rose.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root benches offset.sp]

# switch between 0 and 1 around mid-supply, soft enough that the time step follows it
proc on {node {steep 5}} {
    return "0.5 * (1 + tanh((v($node) - 0.9) * $steep))"
}

# Kit cells and devices: the gates switch at mid-supply and drive through 100 ohm, the buffer
# and the delay stages with a 0.3 ns time constant, and the transistors are switches. The
# word-line drivers rise in 30 ps and fall with the time constant `close`.
proc kit {{close 30p}} {
    set lines {}
    foreach {cell pins out function} {
        inv_1 a y {1 - [on a]}
        buf_2 a x {[on a]}
        nand3_1 {a b c} y {1 - [on a] * [on b] * [on c]}
        nand2_1 {a b} y {1 - [on a] * [on b]}
    } {
        lappend lines ".subckt sky130_fd_sc_hd__$cell $pins vgnd vnb vpb vpwr $out" \
            "B1 out_s vgnd V = v(vpwr, vgnd) * [subst $function]" "R1 out_s $out 100" \
            "C1 $out vgnd [expr {$cell eq "buf_2" ? "3p" : "1f"}]" ".ends"
    }
    lappend lines ".subckt delay_stage a y vdd vss l_slow=0.5" \
        "B1 y_s vss V = v(vdd, vss) * [on a]" "R1 y_s y 100" "C1 y vss 3p" ".ends"
    set fall [expr {0.3 / [string trimright $close p]}]
    lappend lines ".subckt sky130_fd_sc_hd__and2_4 a b vgnd vnb vpb vpwr x" \
        "B1 x_s vgnd V = v(vpwr, vgnd) * [on a] * [on b]" \
        "B2 x_s x I = v(x_s, x) * (v(x_s, x) > 0 ? 10m : $fall)" "C1 x vgnd 0.3p" ".ends"
    lappend lines ".subckt sky130_fd_sc_hd__dfxtp_1 clk d vgnd vnb vpb vpwr q" "C1 d vgnd 2f" "R1 q vgnd 1meg" ".ends"
    lappend lines ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0" \
        "B1 d s I = w * 1m * v(d, s) * [on g]" ".ends"
    lappend lines ".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0" \
        "B1 s d I = w * 1m * v(s, d) * (1 - [on g])" ".ends"
    return [join $lines \n]
}

# Column cells: a cell pulls the bit line on its 0 side down by up to 8 uA, in proportion to its
# word line seen through 10 ps. Precharge holds both bit lines at vdd while pre_n is low. Each cell
# adds 3 fF to each bit line, so a read spans about +-50 mV.
proc column_cells {} {
    set swap "0.5 * (1 + tanh((v(qb) - v(q)) * 10))"
    return [join [list \
        ".subckt bitcell bl blb wl vdd vss" \
        "Cq q vss 1p" "Rq q vss 1e12" "Cqb qb vss 1p" "Rqb qb vss 1e12" \
        "Rwl wl gate 10k" "Cwl gate vss 1f" \
        "Bbl bl vss I = 8u * v(gate) / 1.8 * $swap" "Bblb blb vss I = 8u * v(gate) / 1.8 * (1 - $swap)" \
        "Cbl bl vss 3f" "Cblb blb vss 3f" ".ends" \
        ".subckt precharge bl blb pre_n vdd" \
        "Bbl vdd bl I = 1m * v(vdd, bl) * (1 - [on pre_n 20])" \
        "Bblb vdd blb I = 1m * v(vdd, blb) * (1 - [on pre_n 20])" ".ends" \
        ".subckt write_driver bl blb din wen vdd vss" "R1 din vss 1meg" ".ends"] \n]
}

# Sense amplifier with offset from_0 (q low at sae rise) or from_1 (q high). Node s holds q while
# sae is low and freezes while it is high, so a decision does not move its own threshold. While
# sae is high the driver of the decided value (setp for 1, rstp for 0) rises and q follows it,
# unless `q` names a fixed level for a stuck latch.
proc sense_amp {from_0 from_1 {q ""}} {
    set gate [on sae 20]
    set offset "($from_0 + ($from_1 - $from_0) * v(s) / v(vdd)) * 1e-3"
    set target "0.5 * (1 + tanh((v(bl) - v(blb) - $offset) * 1e5))"
    if {$q eq ""} {
        set latch "Bq vss q I = 1m * $gate * (v(vdd) * $target - v(q))"
    } else {
        set latch "Bq vss q I = 1m * ($q - v(q))"
    }
    return [join [list \
        ".subckt sense_amp bl blb sae dout vdd vss" \
        "Bs vss s I = 1m * (1 - $gate) * (v(q) - v(s))" "Cs s vss 10f" \
        $latch "Cq q vss 10f" \
        "Bsetp setp vss V = v(vdd) * $gate * $target" \
        "Brstp rstp vss V = v(vdd) * $gate * (1 - $target)" \
        "Bqn qn_s vss V = v(vdd) - v(q)" "Rqn qn_s qn 1k" \
        "Bdout dout_s vss V = v(q)" "Rdout dout_s dout 100" \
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

# within two final brackets of 0.125 mV, since the stand-ins' bit lines settle to about 0.1 mV
proc near {values expected} {
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value - $target) > 0.25} { return $values }
    }
    return ok
}

proc cells {from_0 from_1 args} {
    return "[kit]\n[column_cells]\n[sense_amp $from_0 $from_1 {*}$args]"
}

test offset-bench-positive {a +7.1 mV offset, with no ngspice error} -body {
    set log [run_offset [cells 7.1 7.1]]
    list [near [figures $log offset_from_0_mv offset_from_1_mv offset_mv] {7.1 7.1 7.1}] \
        [regexp -line {^Error} $log]
} -result {ok 0}

test offset-bench-negative {a -12.1 mV offset} -body {
    set log [run_offset [cells -12.1 -12.1]]
    near [figures $log offset_from_0_mv offset_from_1_mv offset_mv] {-12.1 -12.1 -12.1}
} -result ok

test offset-bench-state {each search starts from its own state, in both orders} -body {
    lmap {from_0 from_1 worse} {5.1 -9.1 -9.1 -9.1 5.1 -9.1 9.3 -2.1 9.3} {
        set log [run_offset [cells $from_0 $from_1]]
        near [figures $log offset_from_0_mv offset_from_1_mv offset_mv offset_mid_mv] \
            [list $from_0 $from_1 $worse [expr {($from_0 + $from_1) / 2}]]
    }
} -result {ok ok ok}

# A latch that keeps its old word over a 14 mV band must fail the 1 mV gap row.
test offset-bench-gap {a 14 mV gap between the histories, in both orders} -body {
    lmap {from_0 from_1} {5.1 -8.9 -8.9 5.1} {
        set gap [figures [run_offset [cells $from_0 $from_1]] offset_gap_mv]
        list [near $gap 14.0] [expr {$gap > 1}]
    }
} -result {{ok 1} {ok 1}}

test offset-bench-no-gap {equal histories give no gap} -body {
    near [figures [run_offset [cells -3.6 -3.6]] offset_gap_mv offset_mid_mv] {0 -3.6}
} -result ok

test offset-bench-stuck {an output latch stuck low or high gives no offset} -body {
    lmap level {0 1.8} {
        figures [run_offset [cells 0 0 $level]] offset_mv offset_gap_mv
    }
} -result {{no offset_mv} {no offset_mv}}

test offset-bench-one-state-stuck {a search that leaves its range from one state gives no offset} -body {
    lmap {from_0 from_1} {3.1 70 -70 3.1} {
        figures [run_offset [cells $from_0 $from_1]] offset_mv
    }
} -result {{no offset_mv} {no offset_mv}}

# A word line that closes over 1 ns is still open when sae rises, so the split at sae is not
# the one that the amplifier decides on.
test offset-bench-open-word-line {a word line still open at sae gives no offset} -body {
    set log [run_offset "[kit 1000p]\n[column_cells]\n[sense_amp 7.1 7.1]"]
    figures $log offset_mv
} -result {no offset_mv}

test offset-bench-missing-cell {no sense amplifier or no word-line driver, no offset} -body {
    set kit [kit]
    set start [string first ".subckt sky130_fd_sc_hd__and2_4" $kit]
    set end [string first ".ends" $kit $start]
    set no_driver [string replace $kit $start [expr {$end + 4}]]
    list \
        [figures [run_offset "$kit\n[column_cells]"] offset_mv] \
        [figures [run_offset "$no_driver\n[column_cells]\n[sense_amp 7.1 7.1]"] offset_mv]
} -result {{no offset_mv} {no offset_mv}}

# The deck copies the timing generator's sae path from t_sense, so its delay stages must be the
# generator's own.
proc stage_length {file instance} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$instance \\S+ \\S+ vdd vss delay_stage l_slow=(\\S+)\$" $text -> length]} {
        return "no $instance"
    }
    return $length
}

test offset-sae-path-follows {the deck's two stages that end sae are those of the timing generator} -body {
    set generator [file join $root spice timing_gen.sp]
    list [expr {[stage_length $deck Xwrite] eq [stage_length $generator Xdw]}] \
        [expr {[stage_length $deck Xrelease] eq [stage_length $generator Xde]}] [stage_length $deck Xwrite]
} -result {1 1 0.64}

cleanupTests
