# scripts/model_measure.tcl on made-up waveforms and files with known answers
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts model_measure.tcl]

# A table on a 10 ps grid from piecewise-linear signals, each a list of time (ns) and value pairs
# held flat before the first pair and after the last.
proc table_of {stop_ns signals} {
    set times {}
    for {set k 0} {$k <= round($stop_ns * 100)} {incr k} {
        lappend times [expr {$k * 1e-11}]
    }
    set table [dict create time $times]
    dict for {name points} $signals {
        set values {}
        set i 0
        set count [expr {[llength $points] / 2}]
        foreach t $times {
            set ns [expr {$t * 1e9}]
            while {$i < $count - 1 && [lindex $points [expr {2 * $i + 2}]] <= $ns} {
                incr i
            }
            lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
            if {$ns <= $t0 || $t1 eq ""} {
                lappend values [expr {$ns <= $t0 ? $v0 : ($t1 eq "" ? $v0 : $v1)}]
            } elseif {$ns >= $t1} {
                lappend values $v1
            } else {
                lappend values [expr {$v0 + ($v1 - $v0) * ($ns - $t0) / ($t1 - $t0)}]
            }
        }
        dict set table $name $values
    }
    return $table
}

# edges of a 0 to 1.8 V signal, 100 ps ramps centred on each given time (ns)
proc edges {start args} {
    set level $start
    set points [list 0 [expr {$level * 1.8}]]
    foreach t $args {
        lappend points [expr {$t - 0.05}] [expr {$level * 1.8}]
        set level [expr {1 - $level}]
        lappend points [expr {$t + 0.05}] [expr {$level * 1.8}]
    }
    return $points
}

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($b), 1e-12)}]
}

proc rounded {values {digits 4}} {
    set out {}
    dict for {name value} $values {
        lappend out $name [format %.${digits}f $value]
    }
    return $out
}

# waveform tables and crossings

test wire_caps-1 {capacitors on a net add up, in both terminal orders, inside the named cell only} -body {
    set file [makeFile ".subckt other sae vss\nC1 sae vss 5e-15\n.ends\n.subckt column sae wen vss\nCw0 sae vss 1.5e-15\nCw1 wen sae 2e-16\nCw2 wen vss 3e-15\nM1 a b c d nfet\n.ends" caps.spice]
    set caps [model::wire_caps $file column {sae wen pre_n}]
    list [format %.3f [dict get $caps sae]] [format %.3f [dict get $caps wen]] [dict get $caps pre_n]
} -result {1.700 3.200 0.0}

test wire_caps-2 {a netlist without capacitors is no extraction, and fails} -body {
    set file [makeFile ".subckt column sae vss\nM1 sae b vss vss nfet\n.ends" caps.spice]
    catch {model::wire_caps $file column {sae}}
} -result 1

test wire_caps-3 {a missing cell and a garbled value fail} -body {
    set file [makeFile ".subckt column sae vss\nC1 sae vss 1.5x\n.ends" caps.spice]
    list [catch {model::wire_caps $file column {sae}}] [catch {model::wire_caps $file nocell {sae}}]
} -result {1 1}

test read_table-1 {a wrdata table is read by column name} -body {
    set table [model::read_table [file join $cases model_wave.dat]]
    list [dict keys $table] [dict get $table v(a)]
} -result {{time v(a) i(vs)} {0.0 1.0 2.0 0.0}}

test read_table-2 {a garbled number fails} -body {
    model::read_table [file join $cases model_wave_garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test read_table-3 {a missing file fails} -body {
    model::read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result {no waveform file*}

test crossing-1 {rise and fall crossings are interpolated} -body {
    set table [model::read_table [file join $cases model_wave.dat]]
    list [format %.6f [expr {[model::crossing $table v(a) 0.9 rise 0] * 1e9}]] \
        [format %.6f [expr {[model::crossing $table v(a) 0.5 fall 0] * 1e9}]]
} -result {0.900000 2.750000}

test crossing-2 {a crossing before the start time is not taken} -body {
    set table [model::read_table [file join $cases model_wave.dat]]
    model::crossing $table v(a) 0.9 rise 1e-9
} -returnCodes error -match glob -result {v(a) does not rise through 0.9*}

test crossing-3 {an unknown direction fails} -body {
    model::crossing [table_of 1 {v(a) {0 0 1 1}}] v(a) 0.5 up 0
} -returnCodes error -result {crossing direction 'up'}

test integral-1 {a supply delivering 1 mA at 1.8 V for 2 ns gives 3.6 pJ} -body {
    set table [model::read_table [file join $cases model_wave.dat]]
    format %.6f [model::supply_pj $table i(vs) 1.8 0.5e-9 2.5e-9]
} -result 3.600000

test integral-2 {a window outside the samples fails} -body {
    set table [model::read_table [file join $cases model_wave.dat]]
    model::integral $table i(vs) 1e-9 4e-9
} -returnCodes error -match glob -result {*is not sampled*}

# arithmetic

test worst-1 {the worst is the largest in either order} -body {
    list [model::worst {1.2 1.5}] [model::worst {1.5 1.2}] [model::least {1.2 1.5}] [model::least {1.5 1.2}]
} -result {1.5 1.5 1.2 1.2}

test worst-2 {an empty list fails} -body {
    model::worst {}
} -returnCodes error -result {no value to take the worst of}

test error_pct-1 {error against the transistor figure, not the model's} -body {
    list [format %.3f [model::error_pct 2.2 2.0]] [format %.3f [model::error_pct 2.0 2.2]]
} -result {10.000 9.091}

test read_current-1 {59 fF falling 0.4 V in 0.3 ns draws 78.67 uA} -body {
    format %.2f [model::read_current_ua 59 0.4 0.3e-9]
} -result 78.67

test capacitance-1 {106.2 fC over 1.8 V is 59 fF, whatever the sign} -body {
    list [format %.3f [model::capacitance_ff -106.2e-15 1.8]] [format %.3f [model::capacitance_ff 106.2e-15 1.8]]
} -result {59.000 59.000}

test offset-1 {the offset is the middle of the bracket} -body {
    model::offset_mv 0 0.0005 0.016
} -result 0.25

test offset-2 {a bracket at an end of the range fails} -body {
    model::offset_mv -0.016 -0.0155 0.016
} -returnCodes error -match glob -result {offset search left its range*}

# parameter file

test parameters-1 {the file reads back as written} -body {
    set parameters [model::read_parameters [file join $cases model_good.params]]
    set file [makeFile {} written.params]
    model::write_parameters $file $parameters "test"
    expr {[model::read_parameters $file] eq $parameters}
} -result 1

test parameters-2 {a value with a unit fails} -body {
    model::read_parameters [file join $cases model_garbled.params]
} -returnCodes error -match glob -result {*is not a number: '0.4ns'}

test parameters-3 {a missing parameter fails} -body {
    model::read_parameters [file join $cases model_missing.params]
} -returnCodes error -match glob -result {*has no flip_ns}

test parameters-4 {a parameter set twice fails} -body {
    model::read_parameters [file join $cases model_twice.params]
} -returnCodes error -match glob -result {*sets c_bl_ff twice}

test parameters-5 {an unknown name fails} -body {
    model::read_parameters [file join $cases model_unknown.params]
} -returnCodes error -match glob -result {*unknown parameter i_read_uA}

test parameters-6 {a missing file fails} -body {
    model::read_parameters [file join $cases no_such.params]
} -returnCodes error -match glob -result {no parameter file*}

test parameters-7 {writing fails without every parameter} -body {
    set parameters [model::read_parameters [file join $cases model_good.params]]
    model::write_parameters [makeFile {} partial.params] [dict remove $parameters sae_ns] "test"
} -returnCodes error -result {parameter sae_ns not measured}

# replay

test replay-1 {flat stretches keep their ends and a ramp keeps its corners} -body {
    set table [table_of 4 {v(a) {1 0 2 1.8}}]
    set points [model::replay_points $table v(a) 0.5e-9 0.01]
    set start {}
    foreach value [lrange $points 0 3] {
        lappend start [format %.3g $value]
    }
    list $start [format %.3g [lindex $points end-1]] [expr {[llength $points] < 400}]
} -result {{0 0 5e-10 0} 3.5e-09 1}

test replay-2 {the replayed points follow the waveform within the tolerance} -body {
    set table [table_of 4 {v(a) {1 0 2 1.8 3 0.9}}]
    set points [model::replay_points $table v(a) 0 0.01]
    set worst 0
    foreach {t v} $points {
        set worst [expr {max($worst, abs($v - [model::value_at $table v(a) $t]))}]
    }
    expr {$worst < 1e-9}
} -result 1

# window points

# value of PWL points at time t
proc pwl_at {points t} {
    set times {}
    set values {}
    foreach {a b} $points {
        lappend times $a
        lappend values $b
    }
    model::value_at [dict create time $times v $values] v $t
}


test window-1 {a window keeps its ends and moves to its offset} -body {
    set table [table_of 10 {v(a) {2 0 3 1.8 6 1.8 7 0}}]
    set points [model::window_points $table v(a) 1e-9 5e-9 10e-9 0.01]
    list [format %.3g [lindex $points 0]] [format %.3g [lindex $points 1]] \
        [format %.3g [lindex $points end-1]] [format %.3g [lindex $points end]]
} -result {1e-08 0 1.4e-08 1.8}

test window-2 {copies follow each other with rising times} -body {
    set table [table_of 10 {v(a) {2 0 3 1.8}}]
    set points [model::repeat_points $table {v(a) 1e-9 5e-9 v(a) 1e-9 5e-9} 0.01]
    set rising 1
    set previous -1
    foreach {t v} $points {
        if {$t <= $previous} { set rising 0 }
        set previous $t
    }
    list $rising [format %.3g [lindex $points end-1]] [format %.3f [pwl_at $points 5.5e-9]]
} -result {1 8e-09 0.900}

test window-3 {a window past the end of the samples fails} -body {
    model::window_points [table_of 10 {v(a) {0 0}}] v(a) 5e-9 12e-9 0 0.01
} -returnCodes error -match glob -result {v(a) is not sampled up to*}

# Logic run: clock edges at 5, 15, 25 and 35 ns; clk_g 0.1 ns after clk, except 0.15 ns at
# edge $slow_gate; register outputs 0.3 ns after clk, except one 0.4 ns at edge $slow_q; 1 mA
# before 20 ns and 2 mA after. A read of row 5 at edge 1 and a write of row 10 at edge 2.
proc ctrl_table {slow_gate slow_q} {
    set clock {}
    set gate {}
    foreach k {0 1 2 3} {
        set edge [expr {5 + 10 * $k}]
        lappend clock $edge [expr {$edge + 5}]
        set delay [expr {$k == $slow_gate ? 0.15 : 0.1}]
        if {$k > 0} {
            lappend gate [expr {$edge + $delay}] [expr {$edge + 5 + $delay}]
        }
    }
    set late(1) [expr {$slow_q == 1 ? 15.4 : 15.3}]
    set late(2) [expr {$slow_q == 2 ? 25.4 : 25.3}]
    table_of 40 [dict create \
        v(clk) [edges 0 {*}$clock] \
        v(clk_g) [edges 0 {*}$gate] \
        v(addr_q0) [edges 0 $late(1) 25.3] \
        v(addr_q1) [edges 0 25.3] \
        v(addr_q2) [edges 0 15.3 25.3] \
        v(addr_q3) [edges 0 25.3] \
        v(we_q) [edges 0 25.3] \
        v(din_q0) [edges 0 25.3] \
        v(din_q15) [edges 0 $late(2)] \
        i(vlogic) {0 -1e-3 19.995 -1e-3 20.005 -2e-3}]
}

# read window 14 to 24 ns: 6 ns at 1 mA and 4 at 2 mA, 25.2 pJ at 1.8 V; write window 36 pJ
test ctrl-1 {gate and clk-to-q delays and energy, slow gate and output at the first access} -body {
    rounded [model::ctrl_parameters [ctrl_table 1 1] 1.8] 2
} -result {gate_ns 0.15 clk_to_q_ns 0.40 ctrl_read_pj 25.20 ctrl_write_pj 36.00}

test ctrl-2 {the slow gate and output at the second access give the same worst} -body {
    rounded [model::ctrl_parameters [ctrl_table 2 2] 1.8] 2
} -result {gate_ns 0.15 clk_to_q_ns 0.40 ctrl_read_pj 25.20 ctrl_write_pj 36.00}

test ctrl-3 {a register output that never moves fails} -body {
    set table [ctrl_table 1 1]
    dict set table v(we_q) [lrepeat [llength [dict get $table time]] 0.0]
    model::ctrl_parameters $table 1.8
} -returnCodes error -match glob -result {v(we_q) does not rise*}

# Timing generator: clk_g at 5.1 + 10k ns, wl_en 0.7 ns later (0.75 at edge $slow), the word
# line 0.2 ns after that, closed 1.3 ns (read of row 5) or 1.8 ns (write of row 10) after clk_g,
# sae 1.2 ns after clk_g in the read.
proc timing_table {slow} {
    set gate {}
    set enable {}
    set rows {5 {} 10 {}}
    foreach k {1 2} row {5 10} {
        set start [expr {5.1 + 10 * $k}]
        lappend gate $start [expr {$start + 5}]
        set open [expr {$start + ($k == $slow ? 0.75 : 0.7)}]
        set close [expr {$start + ($k == 1 ? 1.3 : 1.8)}]
        lappend enable $open $close
        dict lappend rows $row [expr {$open + 0.2}] $close
    }
    table_of 40 [dict create \
        v(clk_g) [edges 0 {*}$gate] \
        v(wl_en) [edges 0 {*}$enable] \
        v(wl5) [edges 0 {*}[dict get $rows 5]] \
        v(wl10) [edges 0 {*}[dict get $rows 10]] \
        v(sae) [edges 0 16.3 17.6] \
        i(vtiming) {0 -1e-3 19.995 -1e-3 20.005 -2e-3}]
}

test timing-1 {taps, decoder and word-line close, slow word-line enable in the read} -body {
    rounded [model::timing_parameters [timing_table 1] 1.8] 2
} -result {wl_en_ns 0.75 decoder_ns 0.20 sae_ns 1.20 wl_off_read_ns 1.30 wl_off_write_ns 1.80 timing_read_pj 25.20 timing_write_pj 36.00}

test timing-2 {the slow enable in the write gives the same worst} -body {
    set values [model::timing_parameters [timing_table 2] 1.8]
    list [format %.3f [dict get $values wl_en_ns]] [format %.3f [dict get $values decoder_ns]]
} -result {0.750 0.200}

test timing-3 {a word line that never closes fails} -body {
    set table [timing_table 1]
    dict set table v(wl10) [lrepeat [llength [dict get $table time]] 0.0]
    model::timing_parameters $table 1.8
} -returnCodes error -match glob -result {v(wl10) does not rise*}

# Replay: the logic run's read window is 13 to 23 ns and its write window 23 to 33 ns. Row 5's
# word line is high from 16 to 17 ns and row 10's from 26 to 27.5 ns; din_q0 rises at 25.3 ns.

test replay-3 {the column's word lines follow the rows of its four cycles, din rises in the fourth} -body {
    set table [table_of 35 [dict create \
        v(pre_n) [edges 0 15.4 17.3 25.4 27.3] v(wen) [edges 0 25.6 27.1] v(sae) [edges 0 16.3 17.1] \
        v(wl5) [edges 0 16 17] v(wl10) [edges 0 26 27.5] v(din_q0) [edges 0 25.3]]]
    set sources [model::column_replay $table 0.002]
    set wl5 [lindex [dict get $sources Vwl5] 1]
    set wl10 [lindex [dict get $sources Vwl10] 1]
    set din [lindex [dict get $sources Vdin] 1]
    set high {}
    foreach t {3.5 13.5 23.5 33.5 24.2 34.2} {
        lappend high [expr {[pwl_at $wl5 ${t}e-9] > 0.9}] [expr {[pwl_at $wl10 ${t}e-9] > 0.9}]
    }
    list [lsort [dict keys $sources]] $high [format %.2f [pwl_at $din 31e-9]] [format %.2f [pwl_at $din 33e-9]]
} -result {{Vdin Vpre Vsae Vwen Vwl10 Vwl5} {1 0 0 1 1 0 0 1 1 0 0 1} 0.00 1.80}

# Column, replayed with its edges at 2, 12, 22 and 32 ns. Row 5 opens at 3.0 ns and blb falls
# 0.4 V by sae at 3.3 ns; row 10 opens at 13.0 ns and bl falls 0.3 V by sae at 13.3 ns. The
# written nodes pass 90% 0.25 and 0.35 ns after their word lines open at 23.0 and 33.0 ns.
proc column_table {} {
    table_of 42 [dict create \
        v(wl5) [edges 0 3.0 3.6 23.0 24.0] \
        v(wl10) [edges 0 13.0 13.6 33.0 34.0] \
        v(sae) [edges 0 3.3 4.3 13.3 14.3] \
        v(bl) {0 1.8 13.0 1.8 13.3 1.5 13.6 1.2 14.5 1.8} \
        v(blb) {0 1.8 3.0 1.8 3.3 1.4 3.6 1.0 4.5 1.8} \
        v(xcol.xcell5_qb) {0 0 23.0 0 23.25 1.62 23.5 1.8} \
        v(xcol.xcell10_q) {0 0 33.0 0 33.35 1.62 33.6 1.8} \
        i(vcolumn) {0 -1e-3 42 -1e-3}]
}

test column-1 {read current, split, flip time and energy} -body {
    rounded [model::column_parameters [column_table] 1.8 60 $model::column_shift] 3
} -result {i_read_ua 60.000 split_mv 300.000 flip_ns 0.350 column_read_pj 18.000 column_write_pj 18.000}

test column-2 {read current scales with C_bl} -body {
    format %.3f [dict get [model::column_parameters [column_table] 1.8 30 $model::column_shift] i_read_ua]
} -result 30.000

test bitline-1 {C_bl from the charge of the fall, for the column and the bare load} -body {
    set table [table_of 9 {v(bl) {0 1.8 1 1.8 3 0 5 0 7 1.8} i(vbl) {0 0 1 0 1.01 -53.1e-6 2.99 -53.1e-6 3 0}
        i(vbare) {0 0 1 0 1.01 -13.5e-6 2.99 -13.5e-6 3 0}}]
    rounded [model::bitline_parameters $table] 1
} -result {c_bl_ff 58.7 c_bare_ff 14.9}

# Sense run: cases of 5 ns with sae rising 1 ns into each. The delays follow
# 0.4 (rise) or 0.45 (fall) + 0.05 ln(1.8 / split) exactly, for splits of 0.15 and 0.6 V.
proc sense_table {tau splits {stuck -1}} {
    set sae {}
    set dout {}
    set bl {0 1.8}
    set blb {0 1.8}
    set k 0
    foreach split $splits {
        foreach direction {rise fall} t0 {0.4 0.45} {
            set edge [expr {5 * $k + 1}]
            lappend sae $edge [expr {$edge + 2}]
            if {$k != $stuck} {
                lappend dout [expr {$edge + $t0 + $tau * log(1.8 / $split)}]
            }
            set low [expr {1.8 - $split}]
            set line [expr {$direction eq "rise" ? "blb" : "bl"}]
            lappend $line [expr {$edge - 0.5}] 1.8 [expr {$edge - 0.3}] $low [expr {$edge + 1.5}] $low [expr {$edge + 2.5}] 1.8
            incr k
        }
    }
    table_of [expr {5 * $k}] [dict create v(sae) [edges 0 {*}$sae] v(dout) [edges 0 {*}$dout] v(bl) $bl v(blb) $blb]
}

test sense-1 {tau and the two t0 from two splits in each direction} -body {
    set values [model::sense_parameters [sense_table 0.05 {0.15 0.6}] 1.8 {rise fall rise fall} 5e-9]
    list {*}[rounded [dict remove $values sense_splits_mv] 4] [lmap split [dict get $values sense_splits_mv] {format %.1f $split}]
} -result {sense_tau_ns 0.0500 sense_rise_t0_ns 0.4000 sense_fall_t0_ns 0.4500 {150.0 150.0 600.0 600.0}}

test sense-2 {the splits in the other order give the same fit} -body {
    rounded [dict remove [model::sense_parameters [sense_table 0.05 {0.6 0.15}] 1.8 {rise fall rise fall} 5e-9] sense_splits_mv] 4
} -result {sense_tau_ns 0.0500 sense_rise_t0_ns 0.4000 sense_fall_t0_ns 0.4500}

test sense-3 {a delay that grows with the split fails} -body {
    model::sense_parameters [sense_table -0.05 {0.15 0.6}] 1.8 {rise fall rise fall} 5e-9
} -returnCodes error -match glob -result {the sense delay does not shrink*}

test sense-4 {a dout that does not move fails} -body {
    model::sense_parameters [sense_table 0.05 {0.15 0.6} 2] 1.8 {rise fall rise fall} 5e-9
} -returnCodes error -match glob -result {*dout*}

test sense-5 {one split a direction, or a garbled direction, fails} -body {
    set table [sense_table 0.05 {0.15 0.6}]
    list [catch {model::sense_parameters $table 1.8 {rise fall} 5e-9}] \
        [catch {model::sense_parameters $table 1.8 {rise fall up fall} 5e-9}] \
        [catch {model::sense_parameters [sense_table 0.05 {0.15 0.16}] 1.8 {rise fall rise fall} 5e-9}]
} -result {1 1 1}

# Independent read: clk edges at 5 + 10k ns, sae 1.3 ns after the edges at 35 and 45 ns.
# dout holds 0x00ff before the first read of 0xff00, then reads 0x0ff0. Every dout that moves
# takes 1.8 ns, except column 9 in the first read ($slow_a) and column 12 in the second
# ($slow_b). Column c's split is 0.3 + 0.01 c V in the first read and 0.35 + 0.01 c V in the
# second. 1 mA flows throughout, 18 pJ a write.
proc read_table {slow_a slow_b {stuck -1} {wrong -1}} {
    set signals [dict create v(clk) [edges 0 5 10 15 20 25 30 35 40 45 50] v(sae) [edges 0 36.3 37.3 46.3 47.3] \
        i(vdd) {0 -1e-3 50 -1e-3}]
    set before 0x00ff
    set words {0xff00 0x0ff0}
    for {set c 0} {$c < 16} {incr c} {
        set level [expr {($before >> $c) & 1}]
        set times {}
        foreach word $words edge {35 45} slow [list $slow_a $slow_b] slow_column {9 12} {
            set bit [expr {($word >> $c) & 1}]
            if {$c == $wrong && $edge == 45} {
                set bit [expr {!$bit}]
            }
            if {$bit != $level && $c != $stuck} {
                lappend times [expr {$edge + ($c == $slow_column ? $slow : 1.8)}]
                set level $bit
            }
        }
        dict set signals v(dout$c) [edges [expr {($before >> $c) & 1}] {*}$times]
        dict set signals v(bl$c) {0 1.8}
        dict set signals v(blb$c) [list 0 1.8 36 1.8 36.3 [expr {1.5 - 0.01 * $c}] 37 1.8 \
            46 1.8 46.3 [expr {1.45 - 0.01 * $c}] 47 1.8]
    }
    table_of 50 $signals
}

test independent-1 {the slowest moving dout of each read, the smallest split, the write energy} -body {
    rounded [model::independent_read [read_table 2.1 1.9] 1.8 0x00ff {0xff00 0x0ff0}] 3
} -result {read_a_ns 2.100 read_b_ns 1.900 read_ns 2.100 split_a_mv 300.000 split_b_mv 350.000 write_pj 18.000}

test independent-2 {the slower read second gives the same worst} -body {
    format %.3f [dict get [model::independent_read [read_table 1.9 2.1] 1.8 0x00ff {0xff00 0x0ff0}] read_ns]
} -result 2.100

test independent-3 {a dout that should move and does not fails} -body {
    model::independent_read [read_table 1.9 2.1 4] 1.8 0x00ff {0xff00 0x0ff0}
} -returnCodes error -match glob -result {*dout4*}

test independent-4 {a wrong bit fails} -body {
    model::independent_read [read_table 1.9 2.1 -1 7] 1.8 0x00ff {0xff00 0x0ff0}
} -returnCodes error -match glob -result {*dout7*}

test worse_error-1 {the worse of two errors, in either order} -body {
    list [format %.3f [model::worse_error_pct {2.2 2.0} {2.0 2.0}]] [format %.3f [model::worse_error_pct {2.0 2.2} {2.0 2.0}]]
} -result {10.000 10.000}

test worse_error-2 {figures that do not pair up fail} -body {
    model::worse_error_pct {2.2 2.0} {2.0}
} -returnCodes error -match glob -result {*do not pair up*}

cleanupTests
