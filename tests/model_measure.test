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
} -returnCodes error -match glob -result {*is not a number: '0.6ns'}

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

# Interface logic: clk_g 0.1 ns after clk, except 0.15 ns at one edge; register outputs 0.3 ns
# after clk, except din_q15 at 0.4 ns; 1 mA before 30 ns and 2 mA after.
proc ctrl_table {slow_gate} {
    set clock {}
    set gate {}
    foreach k {0 1 2 3 4} {
        set edge [expr {5 + 10 * $k}]
        lappend clock $edge [expr {$edge + 5}]
        set delay [expr {$k == $slow_gate ? 0.15 : 0.1}]
        if {$k > 0} {
            lappend gate [expr {$edge + $delay}] [expr {$edge + 5 + $delay}]
        }
    }
    table_of 55 [dict create \
        v(clk) [edges 0 {*}$clock] \
        v(clk_g) [edges 0 {*}$gate] \
        v(addr_q0) [edges 0 15.3 25.3 35.3 45.3] \
        v(addr_q1) [edges 0 25.3 35.3 45.3] \
        v(addr_q2) [edges 0 15.3 25.3 35.3 45.3] \
        v(addr_q3) [edges 0 25.3 35.3 45.3] \
        v(we_q) [edges 0 35.3] \
        v(din_q0) [edges 0 45.3] \
        v(din_q15) [edges 0 45.4] \
        i(vlogic) {0 -1e-3 29.995 -1e-3 30.005 -2e-3}]
}

test ctrl-1 {gate and clk-to-q delays and energy, slow gate at the first edge} -body {
    rounded [model::ctrl_parameters [ctrl_table 1] 1.8] 2
} -result {gate_ns 0.15 clk_to_q_ns 0.40 ctrl_read_pj 18.00 ctrl_write_pj 36.00}

test ctrl-2 {the slow gate at the last edge gives the same worst} -body {
    format %.4f [dict get [model::ctrl_parameters [ctrl_table 4] 1.8] gate_ns]
} -result 0.1500

test ctrl-3 {a register output that never moves fails} -body {
    set table [ctrl_table 1]
    dict set table v(we_q) [lrepeat [llength [dict get $table time]] 0.0]
    model::ctrl_parameters $table 1.8
} -returnCodes error -match glob -result {v(we_q) does not rise*}

# Timing generator: clk_g at 5.1 + 10k ns, wl_en 0.7 ns later, the word line 0.2 ns after that
# and closed 1.3 ns (read) or 1.8 ns (write) after clk_g, sae 1.2 ns after clk_g in reads.
# One read is slower to sae and quicker to close.
proc timing_table {slow_read} {
    set gate {}
    set enable {}
    set sae {}
    set rows {5 {} 10 {}}
    foreach k {1 2 3 4} row {5 10 5 10} {
        set start [expr {5.1 + 10 * $k}]
        lappend gate $start [expr {$start + 5}]
        set close [expr {$start + ($k > 2 ? 1.8 : ($k == $slow_read ? 1.28 : 1.3))}]
        lappend enable [expr {$start + 0.7}] $close
        dict lappend rows $row [expr {$start + 0.9}] $close
        if {$k <= 2} {
            lappend sae [expr {$start + ($k == $slow_read ? 1.25 : 1.2)}] [expr {$start + 2.5}]
        }
    }
    table_of 55 [dict create \
        v(clk_g) [edges 0 {*}$gate] \
        v(wl_en) [edges 0 {*}$enable] \
        v(wl5) [edges 0 {*}[dict get $rows 5]] \
        v(wl10) [edges 0 {*}[dict get $rows 10]] \
        v(sae) [edges 0 {*}$sae] \
        i(vtiming) {0 -1e-3 29.995 -1e-3 30.005 -2e-3}]
}

test timing-1 {taps, decoder and word-line close, slow read first} -body {
    rounded [model::timing_parameters [timing_table 1] 1.8] 2
} -result {wl_en_ns 0.70 decoder_ns 0.20 sae_ns 1.25 wl_off_read_ns 1.28 wl_off_write_ns 1.80 timing_read_pj 18.00 timing_write_pj 36.00}

test timing-2 {slow read second gives the same worst} -body {
    set values [model::timing_parameters [timing_table 2] 1.8]
    list [format %.3f [dict get $values sae_ns]] [format %.3f [dict get $values wl_off_read_ns]]
} -result {1.250 1.280}

# Column, replayed from 10 ns: edges at 5, 15, 25 and 35 ns. Row 5 opens at 6.0 ns and blb falls
# 0.4 V by sae at 6.3 ns; row 10 opens at 16.0 ns and bl falls 0.3 V by sae at 16.3 ns. dout
# rises at 6.8 and falls at 16.9 ns. The written nodes pass 90% 0.25 and 0.35 ns after their word
# lines open at 26.0 and 36.0 ns.
proc column_table {} {
    table_of 45 [dict create \
        v(wl5) [edges 0 6.0 6.6 26.0 27.0] \
        v(wl10) [edges 0 16.0 16.6 36.0 37.0] \
        v(sae) [edges 0 6.3 7.3 16.3 17.3] \
        v(bl) {0 1.8 16.0 1.8 16.3 1.5 16.6 1.2 17.5 1.8} \
        v(blb) {0 1.8 6.0 1.8 6.3 1.4 6.6 1.0 7.5 1.8} \
        v(dout) [edges 0 6.8 16.9] \
        v(xcol.xcell5_qb) {0 0 26.0 0 26.25 1.62 26.5 1.8} \
        v(xcol.xcell10_q) {0 0 36.0 0 36.35 1.62 36.6 1.8} \
        i(vcolumn) {0 -1e-3 45 -1e-3}]
}

test column-1 {sense delays, read current, split, flip time and energy} -body {
    rounded [model::column_parameters [column_table] 1.8 60 10e-9] 3
} -result {i_read_ua 60.000 split_mv 300.000 sense_rise_ns 0.500 sense_fall_ns 0.600 flip_ns 0.350 column_read_pj 18.000 column_write_pj 18.000}

test column-2 {read current scales with C_bl} -body {
    format %.3f [dict get [model::column_parameters [column_table] 1.8 30 10e-9] i_read_ua]
} -result 30.000

test bitline-1 {C_bl from the charge of the fall} -body {
    set table [table_of 9 {v(bl) {0 1.8 1 1.8 3 0 5 0 7 1.8} i(vbl) {0 0 1 0 1.01 -53.1e-6 2.99 -53.1e-6 3 0}}]
    format %.1f [dict get [model::bitline_parameters $table] c_bl_ff]
} -result 58.7

# Transistor read: clk edges at 15 and 25 ns, dout rises 1.8 ns after the first and falls
# 2.0 ns after the second, or the other way round.
proc read_table {rise fall} {
    table_of 35 [dict create \
        v(clk) [edges 0 5 10 15 20 25 30] \
        v(dout) [edges 0 [expr {15 + $rise}] [expr {25 + $fall}]]]
}

test read-1 {read access is the worse of reading 1 and 0} -body {
    rounded [model::read_access [read_table 1.8 2.0] 1.8]
} -result {read_1_ns 1.8000 read_0_ns 2.0000 read_ns 2.0000}

test read-2 {the other order gives the same worst} -body {
    rounded [model::read_access [read_table 2.0 1.8] 1.8]
} -result {read_1_ns 2.0000 read_0_ns 1.8000 read_ns 2.0000}

test read-3 {a dout that never moves fails} -body {
    set table [read_table 1.8 2.0]
    dict set table v(dout) [lrepeat [llength [dict get $table time]] 1.8]
    model::read_access $table 1.8
} -returnCodes error -match glob -result {v(dout) does not rise*}

cleanupTests
