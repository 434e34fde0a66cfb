# Measurement code of the model bench; every proc raises an error on a missing or garbled input.

namespace eval model {}

proc model::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# A table written by ngspice's wrdata with wr_singlescale and wr_vecnames: one header line of
# names, then rows of numbers with time first. Returns a dict of name -> list of values.
proc model::read_table {file} {
    if {![file readable $file]} {
        error "no waveform file $file"
    }
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "$file holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$file does not start with a time column"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$file line $number has [llength $values] values, [llength $names] expected"
        }
        set k 0
        foreach value $values {
            lset columns $k end+1 [number $value "$file line $number"]
            incr k
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    set previous -Inf
    foreach t [dict get $table time] {
        if {$t < $previous} {
            error "$file goes back in time at $t"
        }
        set previous $t
    }
    return $table
}

proc model::column {table name} {
    if {![dict exists $table $name]} {
        error "no waveform $name"
    }
    return [dict get $table $name]
}

# First time after $after at which $name crosses $level in direction rise or fall, interpolated
# linearly between the two samples around it.
proc model::crossing {table name level direction after} {
    if {$direction ni {rise fall}} {
        error "crossing direction '$direction'"
    }
    set times [column $table time]
    set values [column $table $name]
    set t0 {}
    set v0 {}
    foreach t $times v $values {
        if {$t0 ne "" && $t > $after} {
            if {$direction eq "rise"} {
                set crossed [expr {$v0 < $level && $v >= $level}]
            } else {
                set crossed [expr {$v0 > $level && $v <= $level}]
            }
            if {$crossed} {
                set at [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
                if {$at > $after} {
                    return $at
                }
            }
        }
        set t0 $t
        set v0 $v
    }
    error "$name does not $direction through $level after [format %.4g $after] s"
}

# value of $name at time $at, interpolated
proc model::value_at {table name at} {
    set times [column $table time]
    set values [column $table $name]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "$name has no sample at [format %.4g $at] s"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $at} {
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($at - $t0) / ($t - $t0)}]
        }
        set t0 $t
        set v0 $v
    }
}

# integral of $name from $from to $to, trapezoidal, with the ends interpolated
proc model::integral {table name from to} {
    if {$to <= $from} {
        error "integral of $name over an empty window"
    }
    set times [column $table time]
    set values [column $table $name]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "$name is not sampled over [format %.4g $from] to [format %.4g $to] s"
    }
    set sum 0.0
    set t0 $from
    set v0 [value_at $table $name $from]
    foreach t $times v $values {
        if {$t <= $from} continue
        if {$t >= $to} break
        set sum [expr {$sum + ($t - $t0) * ($v + $v0) / 2}]
        set t0 $t
        set v0 $v
    }
    set v [value_at $table $name $to]
    return [expr {$sum + ($to - $t0) * ($v + $v0) / 2}]
}

# energy in pJ drawn from a supply at $vdd between two times; ngspice counts the current that a
# source delivers as negative
proc model::supply_pj {table current vdd from to} {
    return [expr {-1e12 * $vdd * [integral $table $current $from $to]}]
}

proc model::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc model::least {values} {
    if {[llength $values] == 0} {
        error "no value to take the least of"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc model::error_pct {model transistor} {
    if {$transistor <= 0} {
        error "transistor read access of $transistor ns"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# bit-line current from its fall: C_bl in fF, the drop in V over the time in s, result in uA
proc model::read_current_ua {c_bl_ff drop_v seconds} {
    if {$seconds <= 0 || $drop_v <= 0} {
        error "bit line fell $drop_v V in $seconds s"
    }
    return [expr {1e-15 * $c_bl_ff * $drop_v / $seconds * 1e6}]
}

# capacitance in fF from the charge in C of a swing in V
proc model::capacitance_ff {charge swing} {
    if {$swing <= 0} {
        error "swing of $swing V"
    }
    return [expr {1e15 * abs($charge) / $swing}]
}

# Wire capacitance in fF on each of the nets of one subcircuit of an extracted netlist: the sum of
# the capacitors with a terminal on the net, whatever the other terminal.
proc model::wire_caps {file cell nets} {
    if {![file readable $file]} {
        error "no netlist $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -regexp $lines "^\\.subckt $cell "]
    if {$first < 0} {
        error "no subcircuit $cell in $file"
    }
    set caps [dict create]
    foreach net $nets { dict set caps $net 0.0 }
    set found 0
    foreach line [lrange $lines [expr {$first + 1}] end] {
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} continue
        set farads [model::number $value "capacitor value in '$line'"]
        incr found
        foreach net [lsort -unique [list $a $b]] {
            if {[dict exists $caps $net]} {
                dict set caps $net [expr {[dict get $caps $net] + 1e15 * $farads}]
            }
        }
    }
    if {$found == 0} {
        error "no capacitors in $cell of $file, so it is not an extraction"
    }
    return $caps
}

# Names of the parameter file, in the order written; the model reads the same list.
set model::parameter_names {
    vdd_v gate_ns clk_to_q_ns wl_en_ns decoder_ns sae_ns wl_off_read_ns wl_off_write_ns
    c_bl_ff i_read_ua offset_mv sense_rise_ns sense_fall_ns flip_ns
    logic_read_pj column_read_pj logic_write_pj column_write_pj
}

proc model::write_parameters {file parameters first_line} {
    foreach name $model::parameter_names {
        if {![dict exists $parameters $name]} {
            error "parameter $name not measured"
        }
        number [dict get $parameters $name] $name
    }
    dict for {name value} $parameters {
        if {$name ni $model::parameter_names} {
            error "unknown parameter $name"
        }
    }
    set handle [open $file w]
    puts $handle "# $first_line"
    foreach name $model::parameter_names {
        puts $handle [format "%s %.6g" $name [dict get $parameters $name]]
    }
    close $handle
}

# The parameter file as a dict; comment and blank lines are skipped, anything else must be
# "name value" with a known name, once.
proc model::read_parameters {file} {
    if {![file readable $file]} {
        error "no parameter file $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
        if {[llength $words] != 2} {
            error "$file line $number is not 'name value': $line"
        }
        lassign $words name value
        if {$name ni $model::parameter_names} {
            error "$file line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$file sets $name twice"
        }
        dict set parameters $name [number $value "$file line $number"]
    }
    foreach name $model::parameter_names {
        if {![dict exists $parameters $name]} {
            error "$file has no $name"
        }
    }
    return $parameters
}

# "name = number" lines of a log, as a dict
proc model::read_figures {file} {
    if {![file readable $file]} {
        error "no log $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name [number $value $name]
        }
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Points of a waveform for a PWL source, from $from on and moved to start at 0. A point is kept
# once the value has moved more than $tolerance from the last kept one, together with the point
# before it, so flat stretches and corners both survive.
proc model::replay_points {table name from tolerance} {
    set times [column $table time]
    set values [column $table $name]
    if {$from < [lindex $times 0] || $from >= [lindex $times end]} {
        error "$name is not sampled from [format %.4g $from] s"
    }
    set points [list 0 [value_at $table $name $from]]
    set kept_t $from
    set kept_v [lindex $points 1]
    set last_t {}
    set last_v {}
    foreach t $times v $values {
        if {$t <= $from} continue
        if {abs($v - $kept_v) > $tolerance} {
            if {$last_t ne "" && $last_t != $kept_t} {
                lappend points [expr {$last_t - $from}] $last_v
            }
            lappend points [expr {$t - $from}] $v
            set kept_t $t
            set kept_v $v
        }
        set last_t $t
        set last_v $v
    }
    if {$last_t ne "" && $last_t != $kept_t} {
        lappend points [expr {$last_t - $from}] $last_v
    }
    return $points
}

# an ngspice voltage source from such points, eight pairs a line
proc model::pwl_source {source node points} {
    set lines [list "$source $node 0 PWL("]
    set pairs {}
    foreach {t v} $points {
        lappend pairs [format "%.6g %.6g" $t $v]
        if {[llength $pairs] == 8} {
            lappend lines "+ [join $pairs]"
            set pairs {}
        }
    }
    if {[llength $pairs]} {
        lappend lines "+ [join $pairs]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# The runs share one sequence of clock edges: a reset or clear edge, reads of rows 5 (holding 1)
# and 10 (holding 0), then writes of 0 into row 5 and 1 into row 10. Edge k of the interface
# and timing runs is at 5 + 10k ns; the column run replays from 10 ns on, so its edges are 10 ns
# earlier. A cycle's window runs from half a period before its edge to half a period after.
set model::period 10e-9
set model::reads {1 5 2 10}
set model::writes {3 5 4 10}

proc model::edge {k shift} {
    return [expr {5e-9 + $k * $model::period - $shift}]
}

proc model::window_pj {table current vdd k shift} {
    set edge [edge $k $shift]
    return [supply_pj $table $current $vdd [expr {$edge - $model::period / 2}] [expr {$edge + $model::period / 2}]]
}

# Interface logic: clk to clk_g, clk to every register output that moves, and its energy.
# The outputs that move in each cycle follow from the stimulus of benches/model_ctrl.sp.
proc model::ctrl_parameters {table vdd} {
    set half [expr {$vdd / 2}]
    set moves {
        1 {v(addr_q0) rise v(addr_q2) rise}
        2 {v(addr_q0) fall v(addr_q1) rise v(addr_q2) fall v(addr_q3) rise}
        3 {v(addr_q0) rise v(addr_q1) fall v(addr_q2) rise v(addr_q3) fall v(we_q) rise}
        4 {v(addr_q0) fall v(addr_q1) rise v(addr_q2) fall v(addr_q3) rise v(din_q0) rise v(din_q15) rise}
    }
    set gate {}
    set clk_to_q {}
    dict for {k outputs} $moves {
        set clock [crossing $table v(clk) $half rise [expr {[edge $k 0] - 1e-9}]]
        lappend gate [expr {[crossing $table v(clk_g) $half rise $clock] - $clock}]
        foreach {name direction} $outputs {
            set t [crossing $table $name $half $direction $clock]
            if {$t > $clock + $model::period / 2} {
                error "$name did not $direction within half a period of edge $k"
            }
            lappend clk_to_q [expr {$t - $clock}]
        }
    }
    return [dict create \
        gate_ns [expr {1e9 * [worst $gate]}] \
        clk_to_q_ns [expr {1e9 * [worst $clk_to_q]}] \
        ctrl_read_pj [mean [list [window_pj $table i(vlogic) $vdd 1 0] [window_pj $table i(vlogic) $vdd 2 0]]] \
        ctrl_write_pj [mean [list [window_pj $table i(vlogic) $vdd 3 0] [window_pj $table i(vlogic) $vdd 4 0]]]]
}

# Timing generator and decoder: taps from clk_g, decoder delay, word-line close and energy.
proc model::timing_parameters {table vdd} {
    set half [expr {$vdd / 2}]
    set wl_en {}
    set decoder {}
    set sae {}
    set off_read {}
    set off_write {}
    foreach {k row} [concat $model::reads $model::writes] {
        set start [crossing $table v(clk_g) $half rise [expr {[edge $k 0] - 1e-9}]]
        set enable [crossing $table v(wl_en) $half rise $start]
        set open [crossing $table v(wl$row) $half rise $start]
        set close [crossing $table v(wl$row) $half fall $open]
        lappend wl_en [expr {$enable - $start}]
        lappend decoder [expr {$open - $enable}]
        if {$k in [dict keys $model::reads]} {
            lappend sae [expr {[crossing $table v(sae) $half rise $start] - $start}]
            lappend off_read [expr {$close - $start}]
        } else {
            lappend off_write [expr {$close - $start}]
        }
    }
    return [dict create \
        wl_en_ns [expr {1e9 * [worst $wl_en]}] \
        decoder_ns [expr {1e9 * [worst $decoder]}] \
        sae_ns [expr {1e9 * [worst $sae]}] \
        wl_off_read_ns [expr {1e9 * [least $off_read]}] \
        wl_off_write_ns [expr {1e9 * [least $off_write]}] \
        timing_read_pj [mean [list [window_pj $table i(vtiming) $vdd 1 0] [window_pj $table i(vtiming) $vdd 2 0]]] \
        timing_write_pj [mean [list [window_pj $table i(vtiming) $vdd 3 0] [window_pj $table i(vtiming) $vdd 4 0]]]]
}

# C_bl from the bit-line run: the charge of the fall from 1 to 4 ns over the swing
proc model::bitline_parameters {table} {
    set swing [value_at $table v(bl) 0]
    return [dict create c_bl_ff [capacitance_ff [integral $table i(vbl) 1e-9 4e-9] $swing]]
}

# Extracted column, replayed from $shift: sense delays, read current and split at sae, flip
# times and energy. Reading row 5 pulls blb down and raises dout; row 10 pulls bl down.
proc model::column_parameters {table vdd c_bl_ff shift} {
    set half [expr {$vdd / 2}]
    set current {}
    set split {}
    foreach {k row} $model::reads line {v(blb) v(bl)} direction {rise fall} sign {1 -1} {
        set from [expr {[edge $k $shift] - 1e-9}]
        set open [crossing $table v(wl$row) $half rise $from]
        set sense [crossing $table v(sae) $half rise $from]
        set output [crossing $table v(dout) $half $direction $sense]
        set drop [expr {$vdd - [value_at $table $line $sense]}]
        lappend current [read_current_ua $c_bl_ff $drop [expr {$sense - $open}]]
        lappend split [expr {1e3 * $sign * ([value_at $table v(bl) $sense] - [value_at $table v(blb) $sense])}]
        set delay($direction) [expr {1e9 * ($output - $sense)}]
    }
    set flip {}
    foreach {k row} $model::writes node {v(xcol.xcell5_qb) v(xcol.xcell10_q)} {
        set open [crossing $table v(wl$row) $half rise [expr {[edge $k $shift] - 1e-9}]]
        lappend flip [expr {[crossing $table $node [expr {0.9 * $vdd}] rise $open] - $open}]
    }
    return [dict create \
        i_read_ua [least $current] \
        split_mv [least $split] \
        sense_rise_ns $delay(rise) \
        sense_fall_ns $delay(fall) \
        flip_ns [expr {1e9 * [worst $flip]}] \
        column_read_pj [mean [list [window_pj $table i(vcolumn) $vdd 1 $shift] [window_pj $table i(vcolumn) $vdd 2 $shift]]] \
        column_write_pj [mean [list [window_pj $table i(vcolumn) $vdd 3 $shift] [window_pj $table i(vcolumn) $vdd 4 $shift]]]]
}

# Offset from the bracket that the bisection of benches/model_offset.sp leaves; a bracket at an
# end of the range means the decision never changed.
proc model::offset_mv {low high range} {
    if {$low >= $high} {
        error "offset bracket $low to $high is empty"
    }
    if {$low <= -$range || $high >= $range} {
        error "offset search left its range of +-$range V"
    }
    return [expr {1e3 * ($low + $high) / 2}]
}

# Transistor read: clk 50% to dout 50%, reading 1 at edge 1 and 0 at edge 2
proc model::read_access {table vdd} {
    set half [expr {$vdd / 2}]
    set access {}
    foreach k {1 2} direction {rise fall} {
        set clock [crossing $table v(clk) $half rise [expr {[edge $k 0] - 1e-9}]]
        set output [crossing $table v(dout) $half $direction $clock]
        if {$output > $clock + $model::period} {
            error "dout did not $direction within the period of edge $k"
        }
        lappend access [expr {1e9 * ($output - $clock)}]
    }
    return [dict create read_1_ns [lindex $access 0] read_0_ns [lindex $access 1] read_ns [worst $access]]
}
