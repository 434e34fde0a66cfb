# benches/write_pulse.sp and its figures.tcl rules on stand-in cells with known times (ns). Word line
# 0 pulses for each write, and every cell's q and qb move at fixed times, all with 0.1 ns edges.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root benches write_pulse.sp]
set script [file join $root scripts figures.tcl]
set rules {ratio=min:ratio_1,ratio_0 width_ns=min:width_1_ns,width_0_ns flip_ns=max:flip_1_ns,flip_0_ns}

# PWL from a start level and a list of {time level} steps, each a 0.1 ns ramp
proc steps {start list} {
    set points [list 0 $start]
    set level $start
    foreach step $list {
        lassign $step time next
        lappend points ${time}n $level [expr {$time + 0.1}]n $next
        set level $next
    }
    return "PWL([join $points])"
}

# `pulses` holds word-line 0 as {rise fall} pairs, `q` and `qb` the cell's steps
proc stand_ins {pulses q qb} {
    set lines {}

    # kit cells pass their input on
    lappend lines \
        ".subckt sky130_fd_sc_hd__dlclkp_1 clk gate vgnd vnb vpb vpwr gclk" "R1 clk gclk 100" ".ends" \
        ".subckt sky130_fd_sc_hd__dfxtp_1 clk d vgnd vnb vpb vpwr q" "R1 d q 1k" ".ends"

    # timing generator and decoder
    lappend lines \
        ".subckt timing_gen clk_g we_q clear pre_n wl_en sae wen vdd vss" \
        "Rpre pre_n vdd 1k" "Rwl_en wl_en vss 1meg" "Rsae sae vss 1meg" "Rwen wen vss 1meg" ".ends" \
        ".subckt row_decoder a0 a1 a2 a3 wl_en [lmap row {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat wl$row}] vdd vss"
    set steps {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend steps [list $rise 1.8] [list $fall 0]
    }
    lappend lines "Vwl0 wl0_s vss [steps 0 $steps]" "Rwl0 wl0_s wl0 10"
    for {set row 1} {$row < 16} {incr row} {
        lappend lines "Rwl$row wl$row vss 1k"
    }
    lappend lines ".ends"

    # column cells
    lappend lines \
        ".subckt bitcell bl blb wl vdd vss" \
        "Vq q_s vss [steps 0 $q]" "Rq q_s q 10" "Vqb qb_s vss [steps 1.8 $qb]" "Rqb qb_s qb 10" ".ends" \
        ".subckt precharge bl blb pre_n vdd" "R1 bl vdd 1meg" "R2 blb vdd 1meg" ".ends" \
        ".subckt write_driver bl blb din wen vdd vss" "R1 din vss 1meg" ".ends" \
        ".subckt sense_amp bl blb sae dout vdd vss" "R1 dout vss 1meg" ".ends"
    return [join $lines \n]
}

proc run_bench {cells} {
    set handle [open $::deck]
    set lines [split [read $handle] \n]
    close $handle
    set dir [makeDirectory write_pulse_run]
    set handle [open [file join $dir run.sp] w]
    puts $handle "* write_pulse bench on stand-in cells"
    puts $handle ".param vdd=1.8"
    puts $handle $cells
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    set here [pwd]
    cd $dir
    set ::env(ROOT) $::root
    set ::env(FIGURES_LOG) run.log
    catch {exec taskset -c 0 ngspice -b run.sp > run.log 2>@1}
    set handle [open run.log]
    set log [read $handle]
    close $handle
    set status [catch {exec tclsh $::script {*}$::rules 2>@1} output]
    cd $here
    return [list $log $status $output]
}

proc value {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        return "no $name"
    }
    return $value
}

proc near {values expected} {
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value - $target) > 0.002} { return $values }
    }
    return ok
}

# Word line 0 crosses mid-supply 0.05 ns after each rise and fall. q rises through 90% at
# 0.09 ns into its ramp, qb likewise at its second rise.
proc clean {width_1 flip_1 width_0 flip_0} {
    set rise_1 3.0
    set rise_0 13.0
    set q_1 [expr {$rise_1 + 0.05 + $flip_1 - 0.09}]
    set q_0 [expr {$rise_0 + 0.05 + $flip_0 - 0.09}]
    stand_ins \
        [list [list $rise_1 [expr {$rise_1 + $width_1}]] [list $rise_0 [expr {$rise_0 + $width_0}]]] \
        [list [list $q_1 1.8] [list $q_0 0]] \
        [list [list $q_1 0] [list $q_0 1.8]]
}

proc deck_figures {cells} {
    lassign [run_bench $cells] log
    lmap name {width_1_ns width_0_ns flip_1_ns flip_0_ns ratio_1 ratio_0} { value $log $name }
}

proc post_figures {cells} {
    lassign [run_bench $cells] log status output
    if {$status} {
        return "failed: $output"
    }
    lmap name {ratio width_ns flip_ns} { value $output $name }
}

test write-pulse-bench-known {each printed figure from known widths and flip times} -body {
    near [deck_figures [clean 1.2 0.4 0.9 0.6]] {1.2 0.9 0.4 0.6 3.0 1.5}
} -result ok

test write-pulse-bench-worst {the post rules take the worst of either write, in both orders} -body {
    list \
        [near [post_figures [clean 1.2 0.4 0.9 0.6]] {1.5 0.9 0.6}] \
        [near [post_figures [clean 0.8 0.5 1.1 0.25]] {1.6 0.8 0.5}]
} -result {ok ok}

test write-pulse-bench-glitch {a node passing 90% before its write is not taken for the flip} -body {
    set cells [stand_ins {{3.0 4.2} {13.0 13.9}} \
        {{1.0 1.8} {1.5 0} {3.36 1.8} {13.56 0}} {{3.36 0} {8.0 1.8} {8.5 0} {13.56 1.8}}]
    near [deck_figures $cells] {1.2 0.9 0.4 0.6 3.0 1.5}
} -result ok

test write-pulse-bench-no-flip {a cell that never flips prints no ratio and fails} -body {
    set cells [stand_ins {{3.0 4.2} {13.0 13.9}} {} {}]
    lassign [run_bench $cells] log status output
    list [value $log ratio_1] [value $log ratio_0] $status
} -result {{no ratio_1} {no ratio_0} 1}

test write-pulse-bench-no-flip-0 {a cell that takes the 1 but not the 0 fails} -body {
    set cells [stand_ins {{3.0 4.2} {13.0 13.9}} {{3.3 1.8}} {{3.3 0}}]
    lassign [run_bench $cells] log status output
    list [value $log ratio_0] $status
} -result {{no ratio_0} 1}

test write-pulse-bench-missing-cell {no row decoder, no figures} -body {
    set cells [clean 1.2 0.4 0.9 0.6]
    set start [string first ".subckt row_decoder" $cells]
    set end [string first ".ends" $cells $start]
    set cells [string replace $cells $start [expr {$end + 4}]]
    lassign [run_bench $cells] log status output
    list [value $log width_1_ns] $status
} -result {{no width_1_ns} 1}

cleanupTests
