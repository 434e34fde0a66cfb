#!/usr/bin/env tclsh
# Model bench: block runs, parameter file, and the same read in Icarus and on the transistors.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_measure.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# the kit cells that the decks use beyond those of the netlist
proc kit_cells {file names} {
    set library [file join [setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $library]} {
        error "no kit cell library $library"
    }
    set handle [open $library]
    set lines [split [read $handle] \n]
    close $handle
    set out [open $file w]
    foreach name $names {
        set first [lsearch -regexp $lines "^\\.subckt $name "]
        set last [lsearch -start $first -regexp $lines {^\.ends}]
        if {$first < 0 || $last < 0} {
            error "no $name in $library"
        }
        puts $out [join [lrange $lines $first $last] \n]
    }
    close $out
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
    puts $out ".include kit.spice"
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

proc replay {table file shift} {
    set out [open $file w]
    foreach {source node name} {
        Vpre pre_n v(pre_n) Vwen wen v(wen) Vsae sae v(sae)
        Vwl5 wl5 v(wl5) Vwl10 wl10 v(wl10) Vdin din v(din_q)
    } {
        puts $out [model::pwl_source $source $node [model::replay_points $table $name $shift 0.002]]
    }
    close $out
}

proc model_read {params} {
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
    if {[catch {exec vvp -n $image +params=$params > $log 2>@1} message]} {
        error "the model's read failed, see $log: $message"
    }
    return [model::read_figures $log]
}

proc main {} {
    global root
    set dir [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    set vdd [model::number [setting SIGNOFF_VDD] SIGNOFF_VDD]
    setting SIGNOFF_HEADER
    setting SIGNOFF_NETLIST
    cd $dir

    set out [open .spiceinit w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $out
    kit_cells kit.spice sky130_fd_sc_hd__clkbuf_4

    # drawn control-line and word-line wiring of one column, for the load columns
    set wires [model::wire_caps [setting SIGNOFF_NETLIST] column {sae pre_n wen wl5}]
    set out [open wires.spice w]
    puts $out [format ".param c_sae_wire=%.4gf c_pre_wire=%.4gf c_wen_wire=%.4gf c_wl_wire=%.4gf" \
        [dict get $wires sae] [dict get $wires pre_n] [dict get $wires wen] [dict get $wires wl5]]
    close $out

    # block runs
    set measured [model::ctrl_parameters [simulate ctrl ctrl.dat] $vdd]
    set timing [simulate timing timing.dat]
    set measured [dict merge $measured [model::timing_parameters $timing $vdd]]
    set measured [dict merge $measured [model::bitline_parameters [simulate bitline bitline.dat]]]
    replay $timing replay.sp 10e-9
    set measured [dict merge $measured [model::column_parameters [simulate column column.dat] $vdd \
        [dict get $measured c_bl_ff] 10e-9]]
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

    # the same read, in the model and on the transistors
    set model [model_read $file]
    set transistor [model::read_access [simulate read read.dat] $vdd]
    set model_ns [model::figure $model read_ns]
    set transistor_ns [dict get $transistor read_ns]

    puts [format "read_ns = %.4f" $model_ns]
    puts [format "transistor_read_ns = %.4f" $transistor_ns]
    puts [format "access_error_pct = %.3f" [model::error_pct $model_ns $transistor_ns]]
    puts [format "read_1_ns = %.4f" [model::figure $model read_1_ns]]
    puts [format "read_0_ns = %.4f" [model::figure $model read_0_ns]]
    puts [format "transistor_read_1_ns = %.4f" [dict get $transistor read_1_ns]]
    puts [format "transistor_read_0_ns = %.4f" [dict get $transistor read_0_ns]]
    foreach name {gate_ns clk_to_q_ns wl_en_ns decoder_ns sae_ns wl_off_read_ns wl_off_write_ns
            sense_rise_ns sense_fall_ns flip_ns c_bl_ff i_read_ua offset_mv} {
        puts [format "%s = %.4f" $name [dict get $params $name]]
    }
    puts [format "sense_ns = %.4f" [model::worst [list [dict get $params sense_rise_ns] [dict get $params sense_fall_ns]]]]
    puts [format "split_mv = %.2f" [dict get $measured split_mv]]
    puts [format "read_pj = %.4f" [model::figure $model read_energy_pj]]
    puts [format "write_pj = %.4f" [model::figure $model write_energy_pj]]
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
