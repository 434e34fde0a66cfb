#!/usr/bin/env tclsh
# Model bench: block runs, parameter file, and an independent read in Icarus and on the transistors.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_measure.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# kit cells named in the model decks, in this script and in the blocks that the decks include
proc used_kit_cells {} {
    global root
    set used {}
    set files [concat [glob -directory [file join $root benches] model_*.sp] \
        [list [file join $root benches model.tcl] [file join $root spice timing_gen.sp] [file join $root spice sram16x16_ctrl.sp]]]
    foreach file $files {
        set handle [open $file]
        lappend used {*}[regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} [read $handle]]
        close $handle
    }
    return [lsort -unique $used]
}

# Every kit cell must come from the netlist, as the extraction of its layout; a plain copy from the
# kit's netlists would switch too fast and too cheaply.
proc check_kit_cells {netlist} {
    set handle [open $netlist]
    set defined [regexp -all -inline -line {^\.subckt\s+sky130_fd_sc_hd__[a-z0-9_]+} [read $handle]]
    close $handle
    set defined [lmap line $defined {lindex $line 1}]
    set missing [lmap name [used_kit_cells] {expr {$name in $defined ? [continue] : $name}}]
    if {[llength $missing]} {
        error "the netlist lacks the kit cells [join $missing {, }]: list them in the model bench's cell"
    }
}

# the deck benches/model_NAME.sp with the corner's header and the netlist after its title line
proc compose {name} {
    global root
    set template [file join $root benches model_$name.sp]
    set handle [open $template]
    set lines [split [read $handle] \n]
    close $handle
    set deck [file join [setting SIGNOFF_DIR] $name.sp]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include [setting SIGNOFF_HEADER]"
    puts $out ".include [setting SIGNOFF_NETLIST]"
    puts $out ".include [file join $root spice timing_gen.sp]"
    puts $out ".include [file join $root spice sram16x16_ctrl.sp]"
    puts $out ".include wires.spice"
    puts $out ".include [file join $root benches model_loads.sp]"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    return $deck
}

# Runs a deck in SIGNOFF_DIR. ngspice may exit 0 after an error, so its log is read too.
proc simulate {name {output ""}} {
    set deck [compose $name]
    set log [file join [setting SIGNOFF_DIR] $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name.sp, see $log: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|\merror:|simulation interrupted|timestep too small|failed} $line]} {
            error "ngspice on $name.sp: [string trim $line] (see $log)"
        }
    }
    if {$output ne ""} {
        return [model::read_table [file join [setting SIGNOFF_DIR] $output]]
    }
    return [model::read_figures $log]
}

# Rows and words of the independent read. The rows are not those of the parameter runs, and
# the words come from a fixed seed: the first is neither all 0 nor all 1, and the second moves
# column 0 and moves other douts both ways. The cells of the two rows start from random words
# too, and dout from the inverse of the first word, so every bit moves in the first read.
set read_rows {3 12}
set read_seed 1607

proc random_word {} {
    return [expr {int(rand() * 65536)}]
}

proc read_words {} {
    expr {srand($::read_seed)}
    while 1 {
        set first [random_word]
        set second [random_word]
        set rising [expr {$second & ~$first & 0xfffe}]
        set falling [expr {$first & ~$second & 0xfffe}]
        if {$first != 0 && $first != 0xffff && (($first ^ $second) & 1) && $rising && $falling} {
            return [list $first $second [random_word] [random_word]]
        }
    }
}

proc bit {word c} {
    return [expr {($word >> $c) & 1}]
}

proc level {value} {
    return [expr {$value ? "{vdd}" : "0"}]
}

# .ic of one latch pair, q and qb
proc latch_ic {q qb value} {
    return ".ic v($q)=[level $value] v($qb)=[level [expr {!$value}]]"
}

# a PWL source that steps to each level at its time, 0.1 ns edges
proc step_source {source node steps} {
    set points [list 0 [level [lindex $steps 1]]]
    foreach {t value} [lrange $steps 2 end] {
        lappend points [format %.4gn [expr {$t - 0.05}]] [lindex $points end]
        lappend points [format %.4gn [expr {$t + 0.05}]] [level $value]
    }
    return "$source $node 0 PWL([join $points])"
}

# Sixteen load columns, or fifteen beside the extracted one, on two rows: instances and .ic lines
proc load_columns {first rows contents dout} {
    lassign $rows a b
    lassign $contents word_a word_b
    set lines {}
    for {set c $first} {$c < 16} {incr c} {
        lappend lines "Xcolumn$c pre_n wen din_q$c sae wl$a wl$b dout$c bl$c blb$c vdd 0 column_load c_rest={c_bl_rest}"
    }
    for {set c $first} {$c < 16} {incr c} {
        lappend lines ".ic v(bl$c)={vdd} v(blb$c)={vdd}"
        lappend lines [latch_ic xcolumn$c.xrowa.q xcolumn$c.xrowa.qb [bit $word_a $c]]
        lappend lines [latch_ic xcolumn$c.xrowb.q xcolumn$c.xrowb.qb [bit $word_b $c]]
        lappend lines [latch_ic xcolumn$c.xsa.q xcolumn$c.xsa.qn [bit $dout $c]]
    }
    return [join $lines \n]
}

proc write_file {name text} {
    set out [open [file join [setting SIGNOFF_DIR] $name] w]
    puts $out $text
    close $out
}

# the independent read's sources, lean columns and initial states
proc read_stimulus {rows words} {
    lassign $rows a b
    lassign $words first second start_a start_b
    set before [expr {~$first & 0xffff}]
    set lines {}

    # we for the two writes, then the rows and words of the four accesses
    lappend lines [step_source Vwe we_s {0 0 9.95 1 29.95 0}]
    lappend lines "Xbwe we_s 0 0 vbench vbench we sky130_fd_sc_hd__buf_1"
    for {set k 0} {$k < 4} {incr k} {
        lappend lines [step_source Va$k a${k}_s [list 0 0 9.95 [bit $a $k] 19.95 [bit $b $k] 29.95 [bit $a $k] 39.95 [bit $b $k]]]
        lappend lines "Xba$k a${k}_s 0 0 vbench vbench addr$k sky130_fd_sc_hd__buf_1"
    }
    for {set c 0} {$c < 16} {incr c} {
        lappend lines [step_source Vd$c d${c}_s [list 0 0 9.95 [bit $first $c] 19.95 [bit $second $c]]]
        lappend lines "Xbd$c d${c}_s 0 0 vbench vbench din$c sky130_fd_sc_hd__buf_1"
    }

    lappend lines [load_columns 1 $rows [list $start_a $start_b] $before]

    # the extracted column: rows a and b random, the others alternate
    lappend lines ".ic v(bl0)={vdd} v(blb0)={vdd}"
    lappend lines [latch_ic xcol.xsa_q xcol.xsa_qn [bit $before 0]]
    for {set r 0} {$r < 16} {incr r} {
        set value [expr {$r == $a ? [bit $start_a 0] : ($r == $b ? [bit $start_b 0] : $r % 2)}]
        lappend lines [latch_ic xcol.xcell${r}_q xcol.xcell${r}_qb $value]
    }
    write_file read_stimulus.spice [join $lines \n]
    return $before
}

# Sense run: two splits, each read as 1 (blb pulled down, dout rising from 0) and then as 0. The
# copies of the logic run's read window start 0.3 ns before clk_g rises and last until 1.5 ns
# after pre_n falls, so the bit lines are restored before the next case; 5 ns at least. The
# current pulse runs from 0.15 ns after pre_n's rise to 0.15 ns before sae's, sized for the
# split on C_bl. The run's length follows from the cases, so the control block is written here.
set sense_splits {0.15 0.6}

proc sense_stimulus {table vdd c_bl_ff} {
    set half [expr {$vdd / 2}]
    lassign $model::logic_read k
    set start [model::crossing $table v(clk_g) $half rise [expr {[model::edge $k 0] - 1e-9}]]
    set from [expr {$start - 0.3e-9}]
    set release [expr {[model::crossing $table v(pre_n) $half rise $start] - $from + 0.15e-9}]
    set sense [expr {[model::crossing $table v(sae) $half rise $start] - $from - 0.15e-9}]
    set restored [expr {[model::crossing $table v(pre_n) $half fall $start] - $from + 1.5e-9}]
    set case [expr {max(5e-9, ceil($restored / 0.5e-9) * 0.5e-9)}]
    if {$sense - $release < 0.2e-9} {
        error "sae rises too soon after pre_n for the sense run"
    }
    set pre_windows {}
    set sae_windows {}
    set pulses(bl) {0 0}
    set pulses(blb) {0 0}
    set directions {}
    set offset 0.0
    foreach split $::sense_splits {
        foreach direction {rise fall} line {blb bl} {
            lappend pre_windows v(pre_n) $from [expr {$from + $case}]
            lappend sae_windows v(sae) $from [expr {$from + $case}]
            set current [expr {$split * $c_bl_ff * 1e-15 / ($sense - $release)}]
            set on [expr {$offset + $release}]
            set off [expr {$offset + $sense}]
            lappend pulses($line) [expr {$on - 20e-12}] 0 $on $current $off $current [expr {$off + 20e-12}] 0
            lappend directions $direction
            set offset [expr {$offset + $case}]
        }
    }
    set lines {}
    lappend lines [model::pwl_source Vpre pre_n [model::repeat_points $table $pre_windows 0.002]]
    lappend lines [model::pwl_source Vsae sae [model::repeat_points $table $sae_windows 0.002]]
    foreach line {bl blb} {
        lappend lines [model::pwl_source Ipull$line $line $pulses($line)]
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "save v(sae) v(bl) v(blb) v(dout)" \
        [format "tran 10p %.4gn 0 25p" [expr {1e9 * $offset}]] "wrdata sense.dat v(sae) v(bl) v(blb) v(dout)" .endc
    write_file sense_stimulus.spice [join $lines \n]
    return [list $directions $case]
}

proc model_read {params rows words} {
    global root
    set verilog [file join [setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd verilog]
    set dir [setting SIGNOFF_DIR]
    set image [file join $dir read_bench.vvp]
    set log [file join $dir read_bench.log]
    set sources [list \
        [file join $root model read_bench.sv] [file join $root model sram16x16.sv] \
        [file join $root rtl sram16x16_ctrl.sv] \
        [file join $verilog primitives.v] [file join $verilog sky130_fd_sc_hd.v]]
    foreach source $sources {
        if {![file readable $source]} {
            error "no Verilog source $source"
        }
    }
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s read_bench -o $image {*}$sources \
            > [file join $dir iverilog.log] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    lassign $rows a b
    lassign $words first second
    set arguments [list +params=$params +row_a=$a +row_b=$b [format +word_a=%04x $first] [format +word_b=%04x $second]]
    if {[catch {exec vvp -n $image {*}$arguments > $log 2>@1} message]} {
        error "the model's read failed, see $log: $message"
    }
    return [model::read_figures $log]
}

proc main {} {
    global root read_rows
    set dir [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    set vdd [model::number [setting SIGNOFF_VDD] SIGNOFF_VDD]
    setting SIGNOFF_HEADER
    setting SIGNOFF_NETLIST
    cd $dir

    set out [open .spiceinit w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $out
    check_kit_cells [setting SIGNOFF_NETLIST]

    # drawn control-line and word-line wiring of one column, for the load columns
    set wires [model::wire_caps [setting SIGNOFF_NETLIST] column {sae pre_n wen wl5}]
    set params_line [format ".param c_sae_wire=%.4gf c_pre_wire=%.4gf c_wen_wire=%.4gf c_wl_wire=%.4gf" \
        [dict get $wires sae] [dict get $wires pre_n] [dict get $wires wen] [dict get $wires wl5]]
    write_file wires.spice "$params_line\n.param c_bl_rest=0"

    # bit-line capacitance, then the load columns' capacitor that makes it up
    set measured [model::bitline_parameters [simulate bitline bitline.dat]]
    set c_rest [expr {[dict get $measured c_bl_ff] - [dict get $measured c_bare_ff]}]
    if {$c_rest <= 0} {
        error "a bare load column carries more than the extracted bit line"
    }
    write_file wires.spice "$params_line\n[format {.param c_bl_rest=%.4gf} $c_rest]"

    # logic run: interface logic, timing generator and decoder with sixteen load columns
    write_file logic_loads.spice [load_columns 0 {5 10} {0xffff 0x0000} 0x0000]
    set logic [simulate logic logic.dat]
    set measured [dict merge $measured [model::ctrl_parameters $logic $vdd] [model::timing_parameters $logic $vdd]]

    # extracted column: the logic run's cycles replayed, then its sense amplifier at two splits
    set sources {}
    dict for {source points} [model::column_replay $logic 0.002] {
        lappend sources [model::pwl_source $source {*}$points]
    }
    write_file replay.sp [join $sources \n]
    set measured [dict merge $measured [model::column_parameters [simulate column column.dat] $vdd \
        [dict get $measured c_bl_ff] $model::column_shift]]
    lassign [sense_stimulus $logic $vdd [dict get $measured c_bl_ff]] directions case
    set measured [dict merge $measured [model::sense_parameters [simulate sense sense.dat] $vdd \
        $directions $case]]
    set bracket [simulate offset]
    dict set measured offset_mv [model::offset_mv [model::figure $bracket offset_low_v] \
        [model::figure $bracket offset_high_v] [model::figure $bracket offset_range_v]]

    # parameter file
    set params [dict create vdd_v $vdd]
    foreach name $model::parameter_names {
        if {[dict exists $measured $name]} {
            dict set params $name [dict get $measured $name]
        }
    }
    dict set params logic_read_pj [expr {[dict get $measured ctrl_read_pj] + [dict get $measured timing_read_pj]}]
    dict set params logic_write_pj [expr {[dict get $measured ctrl_write_pj] + [dict get $measured timing_write_pj]}]
    set file [file join $dir sram16x16.params]
    model::write_parameters $file $params \
        "Generated by benches/model.tcl at corner $corner (signoff sim signoff/sram16x16.toml model --corner $corner); do not edit."
    model::read_parameters $file

    # the independent read, in the model and on the transistors
    set words [read_words]
    set before [read_stimulus $read_rows $words]
    set model [model_read $file $read_rows [lrange $words 0 1]]
    set transistor [model::independent_read [simulate read read.dat] $vdd $before [lrange $words 0 1]]

    set model_reads [list [model::figure $model read_a_ns] [model::figure $model read_b_ns]]
    set transistor_reads [list [dict get $transistor read_a_ns] [dict get $transistor read_b_ns]]
    set model_splits [list [model::figure $model split_a_mv] [model::figure $model split_b_mv]]
    set transistor_splits [list [dict get $transistor split_a_mv] [dict get $transistor split_b_mv]]
    set model_write [model::figure $model write_energy_pj]
    set transistor_write [dict get $transistor write_pj]

    puts [format "read_ns = %.4f" [model::figure $model read_ns]]
    puts [format "transistor_read_ns = %.4f" [dict get $transistor read_ns]]
    puts [format "access_error_pct = %.3f" [model::worse_error_pct $model_reads $transistor_reads]]
    puts [format "split_error_pct = %.3f" [model::worse_error_pct $model_splits $transistor_splits]]
    puts [format "energy_error_pct = %.3f" [model::error_pct $model_write $transistor_write]]
    foreach name {read_a_ns read_b_ns split_a_mv split_b_mv} value [concat $model_reads $model_splits] {
        puts [format "%s = %.4f" $name $value]
    }
    foreach name {read_a_ns read_b_ns split_a_mv split_b_mv} value [concat $transistor_reads $transistor_splits] {
        puts [format "transistor_%s = %.4f" $name $value]
    }
    puts [format "write_pj = %.4f" $model_write]
    puts [format "transistor_write_pj = %.4f" $transistor_write]
    puts [format "read_pj = %.4f" [model::figure $model read_energy_pj]]
    foreach name {gate_ns clk_to_q_ns wl_en_ns decoder_ns sae_ns wl_off_read_ns wl_off_write_ns
            sense_tau_ns sense_rise_t0_ns sense_fall_t0_ns flip_ns c_bl_ff i_read_ua offset_mv} {
        puts [format "%s = %.4f" $name [dict get $params $name]]
    }
    puts [format "c_bare_ff = %.4f" [dict get $measured c_bare_ff]]
    puts [format "column_split_mv = %.2f" [dict get $measured split_mv]]
    foreach split [dict get $measured sense_splits_mv] k {1 2 3 4} {
        puts [format "sense_split_%d_mv = %.2f" $k $split]
    }
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
