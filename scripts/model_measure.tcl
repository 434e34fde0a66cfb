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
    c_bl_ff i_read_ua offset_mv sense_tau_ns sense_rise_t0_ns sense_fall_t0_ns flip_ns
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


# The points of $name from $from to $to, moved to start at $offset
proc model::window_points {table name from to offset tolerance} {
    if {$to <= $from} {
        error "empty window of $name"
    }
    if {$to > [lindex [column $table time] end]} {
        error "$name is not sampled up to [format %.4g $to] s"
    }
    set span [expr {$to - $from}]
    set points {}
    foreach {t v} [replay_points $table $name $from $tolerance] {
        if {$t >= $span} break
        lappend points [expr {$t + $offset}] $v
    }
    lappend points [expr {$span + $offset}] [value_at $table $name $to]
    return $points
}

# Copies of windows of waveforms one after the other, each a waveform's name with its from and
# to times. The first point of every copy after the first is moved 1 ps on, so the times keep
# rising.
proc model::repeat_points {table windows tolerance} {
    set points {}
    set offset 0.0
    foreach {name from to} $windows {
        set copy [window_points $table $name $from $to $offset $tolerance]
        if {[llength $points]} {
            lset copy 0 [expr {[lindex $copy 0] + 1e-12}]
        }
        lappend points {*}$copy
        set offset [expr {$offset + $to - $from}]
    }
    return $points
}

# Clock edge k of a run is at 5 + 10k ns, less the run's shift. A cycle's energy is taken from
# 1 ns before its edge to 1 ns before the next, which holds the whole access at every corner.
set model::period 10e-9

proc model::edge {k shift} {
    return [expr {5e-9 + $k * $model::period - $shift}]
}

proc model::window_pj {table current vdd k shift} {
    set from [expr {[edge $k $shift] - 1e-9}]
    return [supply_pj $table $current $vdd $from [expr {$from + $model::period}]]
}

# The logic run (benches/model_logic.sp): a reset edge, a read of row 5 at edge 1 and a write
# of 1 into row 10 at edge 2. The register outputs that move at each edge follow from its
# stimulus.
set model::logic_read {1 5}
set model::logic_write {2 10}
set model::logic_moves {
    1 {v(addr_q0) rise v(addr_q2) rise}
    2 {v(addr_q0) fall v(addr_q1) rise v(addr_q2) fall v(addr_q3) rise v(we_q) rise v(din_q0) rise v(din_q15) rise}
}

# Interface logic: clk to clk_g, clk to every register output that moves, and its energy
proc model::ctrl_parameters {table vdd} {
    set half [expr {$vdd / 2}]
    set gate {}
    set clk_to_q {}
    dict for {k outputs} $model::logic_moves {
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
        ctrl_read_pj [window_pj $table i(vlogic) $vdd [lindex $model::logic_read 0] 0] \
        ctrl_write_pj [window_pj $table i(vlogic) $vdd [lindex $model::logic_write 0] 0]]
}

# Timing generator and decoder: taps from clk_g, decoder delay, word-line close and energy. The
# word line's close is taken where it falls, whichever tap closes it.
proc model::timing_parameters {table vdd} {
    set half [expr {$vdd / 2}]
    set taps [dict create]
    foreach {k row} [concat $model::logic_read $model::logic_write] kind {read write} {
        set start [crossing $table v(clk_g) $half rise [expr {[edge $k 0] - 1e-9}]]
        set enable [crossing $table v(wl_en) $half rise $start]
        set open [crossing $table v(wl$row) $half rise $start]
        set close [crossing $table v(wl$row) $half fall $open]
        dict lappend taps wl_en [expr {$enable - $start}]
        dict lappend taps decoder [expr {$open - $enable}]
        dict lappend taps off_$kind [expr {$close - $start}]
        if {$kind eq "read"} {
            dict set taps sae [expr {[crossing $table v(sae) $half rise $start] - $start}]
        }
    }
    return [dict create \
        wl_en_ns [expr {1e9 * [worst [dict get $taps wl_en]]}] \
        decoder_ns [expr {1e9 * [worst [dict get $taps decoder]]}] \
        sae_ns [expr {1e9 * [dict get $taps sae]}] \
        wl_off_read_ns [expr {1e9 * [dict get $taps off_read]}] \
        wl_off_write_ns [expr {1e9 * [dict get $taps off_write]}] \
        timing_read_pj [window_pj $table i(vtiming) $vdd [lindex $model::logic_read 0] 0] \
        timing_write_pj [window_pj $table i(vtiming) $vdd [lindex $model::logic_write 0] 0]]
}

# The column run replays the logic run's read and write cycles as four cycles: reads of rows 5
# (holding 1) and 10 (holding 0), then writes of 0 into row 5 and 1 into row 10. Each copy
# starts 2 ns before its edge, where every line is idle at every corner, so the column run's
# edges are at 2, 12, 22 and 32 ns (edges 1 to 4 with a shift of 13 ns).
set model::column_reads {1 5 2 10}
set model::column_writes {3 5 4 10}
set model::replay_lead 2e-9
set model::column_shift [expr {5e-9 + $model::period - $model::replay_lead}]

# The column run's sources, from the logic run, as a dict of node and PWL points by source name.
# A row takes the logic run's selected word line in the cycles that access it and the idle one
# in the others; din is low in the write of 0.
proc model::column_replay {table tolerance} {
    lassign $model::logic_read read_edge read_row
    lassign $model::logic_write write_edge write_row
    foreach kind {read write} k [list $read_edge $write_edge] {
        set from [expr {[edge $k 0] - $model::replay_lead}]
        set window($kind) [list $from [expr {$from + $model::period}]]
    }
    set selected(read) v(wl$read_row)
    set idle(read) v(wl$write_row)
    set selected(write) v(wl$write_row)
    set idle(write) v(wl$read_row)
    set plan {read 5 read 10 write 5 write 10}

    set sources [dict create]
    foreach {source node name} {Vpre pre_n v(pre_n) Vwen wen v(wen) Vsae sae v(sae)} {
        set windows {}
        foreach {kind row} $plan {
            lappend windows $name {*}$window($kind)
        }
        dict set sources $source [list $node [repeat_points $table $windows $tolerance]]
    }
    foreach line {5 10} {
        set windows {}
        foreach {kind row} $plan {
            lappend windows [expr {$row == $line ? $selected($kind) : $idle($kind)}] {*}$window($kind)
        }
        dict set sources Vwl$line [list wl$line [repeat_points $table $windows $tolerance]]
    }
    set rise [window_points $table v(din_q0) {*}$window(write) [expr {3 * $model::period}] $tolerance]
    set din [list 0 0 [expr {[lindex $rise 0] - 1e-12}] [lindex $rise 1] {*}$rise]
    dict set sources Vdin [list din $din]
    return $sources
}

# C_bl from the bit-line run: the charge of the fall from 1 to 4 ns over the swing, for the
# extracted column and for a load column without its bit-line capacitor
proc model::bitline_parameters {table} {
    set swing [value_at $table v(bl) 0]
    return [dict create \
        c_bl_ff [capacitance_ff [integral $table i(vbl) 1e-9 4e-9] $swing] \
        c_bare_ff [capacitance_ff [integral $table i(vbare) 1e-9 4e-9] $swing]]
}

# Extracted column, replayed: read current and split at sae, flip times and energy. Reading
# row 5 pulls blb down; row 10 pulls bl down. I_read is C_bl times the split at sae over the
# time from the word line's 50% point to sae's, the model's own interval. The split rather than
# the low line's drop from vdd, because pre_n's release lifts both lines alike.
proc model::column_parameters {table vdd c_bl_ff shift} {
    set half [expr {$vdd / 2}]
    set current {}
    set split {}
    foreach {k row} $model::column_reads sign {1 -1} {
        set from [expr {[edge $k $shift] - 1e-9}]
        set open [crossing $table v(wl$row) $half rise $from]
        set sense [crossing $table v(sae) $half rise $from]
        set volts [expr {$sign * ([value_at $table v(bl) $sense] - [value_at $table v(blb) $sense])}]
        lappend current [read_current_ua $c_bl_ff $volts [expr {$sense - $open}]]
        lappend split [expr {1e3 * $volts}]
    }
    set flip {}
    foreach {k row} $model::column_writes node {v(xcol.xcell5_qb) v(xcol.xcell10_q)} {
        set open [crossing $table v(wl$row) $half rise [expr {[edge $k $shift] - 1e-9}]]
        lappend flip [expr {[crossing $table $node [expr {0.9 * $vdd}] rise $open] - $open}]
    }
    set read_pj {}
    set write_pj {}
    foreach {k row} $model::column_reads {
        lappend read_pj [window_pj $table i(vcolumn) $vdd $k $shift]
    }
    foreach {k row} $model::column_writes {
        lappend write_pj [window_pj $table i(vcolumn) $vdd $k $shift]
    }
    return [dict create \
        i_read_ua [least $current] \
        split_mv [least $split] \
        flip_ns [expr {1e9 * [worst $flip]}] \
        column_read_pj [mean $read_pj] \
        column_write_pj [mean $write_pj]]
}

# Sense run (benches/model_sense.sp): case k fills $length seconds from k * $length and reads
# in the direction given for it. Its split is |bl - blb| at sae's 50% point and its delay runs
# from there to dout's 50% point. Each direction has two splits, and the model's
#   t_sense = t0 + tau * ln(vdd / split)
# takes tau as the mean slope of the two directions and t0 for each direction through the
# middle of its two points.
proc model::sense_parameters {table vdd directions length} {
    set half [expr {$vdd / 2}]
    set points(rise) {}
    set points(fall) {}
    set splits {}
    set k 0
    foreach direction $directions {
        if {$direction ni {rise fall}} {
            error "sense case direction '$direction'"
        }
        set from [expr {$k * $length}]
        set sense [crossing $table v(sae) $half rise $from]
        set output [crossing $table v(dout) $half $direction $sense]
        if {$output > $from + $length} {
            error "dout did not $direction inside sense case $k"
        }
        set split [expr {abs([value_at $table v(bl) $sense] - [value_at $table v(blb) $sense])}]
        if {$split <= 0} {
            error "no split at sae in sense case $k"
        }
        lappend points($direction) [expr {log($vdd / $split)}] [expr {1e9 * ($output - $sense)}]
        lappend splits [expr {1e3 * $split}]
        incr k
    }
    set slopes {}
    foreach direction {rise fall} {
        if {[llength $points($direction)] != 4} {
            error "the sense run needs two splits read as $direction"
        }
        lassign $points($direction) x1 y1 x2 y2
        if {abs($x1 - $x2) < log(1.5)} {
            error "the two splits read as $direction differ by less than a factor of 1.5"
        }
        lappend slopes [expr {($y1 - $y2) / ($x1 - $x2)}]
    }
    set tau [mean $slopes]
    if {$tau <= 0} {
        error [format "the sense delay does not shrink as the split grows (tau %.4g ns)" $tau]
    }
    foreach direction {rise fall} {
        lassign $points($direction) x1 y1 x2 y2
        set t0($direction) [expr {($y1 + $y2 - $tau * ($x1 + $x2)) / 2}]
    }
    return [dict create sense_tau_ns $tau sense_rise_t0_ns $t0(rise) sense_fall_t0_ns $t0(fall) \
        sense_splits_mv $splits]
}

# The independent read (benches/model_read.sp): writes at edges 1 and 2, then reads of the same
# rows at edges 3 and 4, which should give $words. dout holds $before ahead of the first read.
# A read's access runs from clk's 50% point to the last of the sixteen douts that move, and
# every bit must hold its word by the end of the cycle. Its split is the smallest |bl - blb| of
# the sixteen columns at sae's 50% point. The write energy is the mean of the two write cycles
# on the macro's supply.
proc model::independent_read {table vdd before words} {
    set half [expr {$vdd / 2}]
    set end [lindex [column $table time] end]
    set previous $before
    set access {}
    set split {}
    foreach k {3 4} word $words {
        set clock [crossing $table v(clk) $half rise [expr {[edge $k 0] - 1e-9}]]
        set sense [crossing $table v(sae) $half rise $clock]
        set settled [expr {min($clock + $model::period - 1e-9, $end)}]
        set moves {}
        set lines {}
        for {set c 0} {$c < 16} {incr c} {
            set bit [expr {($word >> $c) & 1}]
            if {$bit != (($previous >> $c) & 1)} {
                set t [crossing $table v(dout$c) $half [expr {$bit ? "rise" : "fall"}] $clock]
                if {$t > $settled} {
                    error "dout$c did not move in the read at edge $k"
                }
                lappend moves $t
            }
            if {([value_at $table v(dout$c) $settled] > $half) != $bit} {
                error [format "the read at edge %d gave the wrong dout%d for %04x" $k $c $word]
            }
            lappend lines [expr {abs([value_at $table v(bl$c) $sense] - [value_at $table v(blb$c) $sense])}]
        }
        if {[llength $moves] == 0} {
            error "no dout moves in the read at edge $k"
        }
        lappend access [expr {1e9 * ([worst $moves] - $clock)}]
        lappend split [expr {1e3 * [least $lines]}]
        set previous $word
    }
    return [dict create \
        read_a_ns [lindex $access 0] read_b_ns [lindex $access 1] read_ns [worst $access] \
        split_a_mv [lindex $split 0] split_b_mv [lindex $split 1] \
        write_pj [mean [list [window_pj $table i(vdd) $vdd 1 0] [window_pj $table i(vdd) $vdd 2 0]]]]
}

# Agreement of two reads: the larger of the errors of the first and of the second
proc model::worse_error_pct {model transistor} {
    set errors {}
    foreach m $model t $transistor {
        if {$m eq "" || $t eq ""} {
            error "model and transistor figures do not pair up: $model against $transistor"
        }
        lappend errors [error_pct $m $t]
    }
    return [worst $errors]
}

# Read time of the model's equations, clock edge to the slower dout edge, for a parameter dict:
#   split = I_read / C_bl * (min(sae, word-line close) - word-line rise), at most vdd
#   t_sense = t0 + tau * ln(vdd / |split -+ offset|)
proc model::equation_read_ns {parameters} {
    foreach name {vdd_v gate_ns wl_en_ns decoder_ns sae_ns wl_off_read_ns c_bl_ff i_read_ua offset_mv
            sense_tau_ns sense_rise_t0_ns sense_fall_t0_ns} {
        if {![dict exists $parameters $name]} {
            error "parameter $name missing"
        }
        set $name [dict get $parameters $name]
    }
    set open [expr {$wl_en_ns + $decoder_ns}]
    set drop [expr {$i_read_ua / $c_bl_ff * (min($sae_ns, $wl_off_read_ns) - $open)}]
    set split_mv [expr {1e3 * min(max($drop, 0.0), $vdd_v)}]
    set delays {}
    foreach input [list [expr {$split_mv - $offset_mv}] [expr {$split_mv + $offset_mv}]] \
            t0 [list $sense_rise_t0_ns $sense_fall_t0_ns] {
        lappend delays [expr {$t0 + $sense_tau_ns * log(1e3 * $vdd_v / max(abs($input), 1e-3))}]
    }
    return [expr {$gate_ns + $sae_ns + [worst $delays]}]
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
