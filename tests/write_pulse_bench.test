# benches/write_pulse.sp and its figures.tcl rules on stand-in cells with known times (ns). Word line
# 0 pulses once, cell 0 of the column written 1 raises q and cell 0 of the column written 0 raises
# qb at fixed times, all with 0.1 ns edges.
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

proc rows {} {
    lmap row {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { string cat wl$row }
}

# `pulse` holds word line 0 as {rise fall}, `q` the steps of q in the column written 1 and `qb`
# those of qb in the column written 0
proc stand_ins {pulse q qb} {
    set lines {}

    # kit clock gate passes the clock on
    lappend lines ".subckt sky130_fd_sc_hd__dlclkp_1 clk gate vgnd vnb vpb vpwr gclk" "R1 clk gclk 100" ".ends"

    # timing generator and decoder
    lappend lines \
        ".subckt timing_gen clk_g we_q clear pre_n wl_en sae wen vdd vss" \
        "Rpre pre_n vdd 1k" "Rwl_en wl_en vss 1meg" "Rsae sae vss 1meg" "Rwen wen vss 1meg" ".ends" \
        ".subckt row_decoder a0 a1 a2 a3 wl_en [rows] vdd vss"
    if {[llength $pulse]} {
        lassign $pulse rise fall
        lappend lines "Vwl0 wl0_s vss [steps 0 [list [list $rise 1.8] [list $fall 0]]]" "Rwl0 wl0_s wl0 10"
    } else {
        lappend lines "Rwl0 wl0 vss 1k"
    }
    for {set row 1} {$row < 16} {incr row} {
        lappend lines "Rwl$row wl$row vss 1k"
    }
    lappend lines ".ends"

    # Column: cell 0 takes its steps from din (high in the column written 1), the others and the
    # sense amplifier only carry the nodes that the deck sets.
    lappend lines \
        ".subckt written din vss" \
        "Vq q_s vss [steps 0 $q]" "Vqb qb_s vss [steps 0 $qb]" \
        "Bq q vss V = v(q_s) * u(v(din, vss) - 0.9)" "Bqb qb vss V = v(qb_s) * u(0.9 - v(din, vss))" ".ends" \
        ".subckt idle vss" "Rq q vss 1meg" "Rqb qb vss 1meg" "Rqn qn vss 1meg" ".ends" \
        ".subckt column [rows] pre_n wen din sae dout bl blb vdd vss" \
        "Xcell0 din vss written"
    for {set row 1} {$row < 16} {incr row} {
        lappend lines "Xcell$row vss idle"
    }
    lappend lines "Xsa vss idle" "Rdin din vss 1meg" "Rbl bl vdd 1meg" "Rblb blb vdd 1meg" "Rdout dout vss 1meg" ".ends"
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

# within 0.5%, about a picosecond of the word line's own edge on its load
proc near {values expected} {
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value - $target) > 0.005 * abs($target)} {
            return $values
        }
    }
    return ok
}

# Word line 0 crosses mid-supply 0.05 ns after its rise and fall. A raised node passes 90% at
# 0.09 ns into its ramp.
proc clean {width flip_1 flip_0} {
    set rise 1.0
    set q_1 [expr {$rise + 0.05 + $flip_1 - 0.09}]
    set q_0 [expr {$rise + 0.05 + $flip_0 - 0.09}]
    stand_ins [list $rise [expr {$rise + $width}]] [list [list $q_1 1.8]] [list [list $q_0 1.8]]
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

test write-pulse-bench-known {each printed figure from a known width and flip times} -body {
    near [deck_figures [clean 1.2 0.4 0.6]] {1.2 1.2 0.4 0.6 3.0 2.0}
} -result ok

test write-pulse-bench-worst {the post rules take the worse direction, in both orders} -body {
    list \
        [near [post_figures [clean 1.2 0.4 0.6]] {2.0 1.2 0.6}] \
        [near [post_figures [clean 0.8 0.5 0.25]] {1.6 0.8 0.5}]
} -result {ok ok}

test write-pulse-bench-glitch {a node passing 90% before the write is not taken for the flip} -body {
    set cells [stand_ins {1.0 2.2} {{0.2 1.8} {0.5 0} {1.36 1.8}} {{0.3 1.8} {0.6 0} {1.16 1.8}}]
    near [deck_figures $cells] {1.2 1.2 0.4 0.2 3.0 6.0}
} -result ok

# The flip that ends after the word line has fallen still gives a figure, which fails the row.
test write-pulse-bench-late-flip {a cell that flips 0.1 ns after the word line falls} -body {
    set cells [stand_ins {1.0 1.5} {{1.26 1.8}} {{1.56 1.8}}]
    near [deck_figures $cells] {0.5 0.5 0.3 0.6 1.66667 0.83333}
} -result ok

test write-pulse-bench-no-flip {a cell that never flips prints no ratio and fails} -body {
    set cells [stand_ins {1.0 2.2} {} {}]
    lassign [run_bench $cells] log status output
    list [value $log ratio_1] [value $log ratio_0] $status
} -result {{no ratio_1} {no ratio_0} 1}

test write-pulse-bench-no-flip-0 {a column that takes the 1 but not the 0 fails} -body {
    set cells [stand_ins {1.0 2.2} {{1.3 1.8}} {}]
    lassign [run_bench $cells] log status output
    list [value $log ratio_0] $status
} -result {{no ratio_0} 1}

test write-pulse-bench-missing-cell {no row decoder, no figures} -body {
    set cells [clean 1.2 0.4 0.6]
    set start [string first ".subckt row_decoder" $cells]
    set end [string first ".ends" $cells $start]
    set cells [string replace $cells $start [expr {$end + 4}]]
    lassign [run_bench $cells] log status output
    list [value $log width_1_ns] $status
} -result {{no width_1_ns} 1}

cleanupTests
