# model/sram16x16.sv in Icarus through model/read_bench.sv: known read times, splits and energies
# from round parameters, and a fatal stop on every bad parameter file
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set verilog [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set image [makeFile {} read_bench.vvp]
set good [file join $cases model_good.params]

set compiled [catch {
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s read_bench -o $image \
        [file join $root model read_bench.sv] [file join $root model sram16x16.sv] \
        [file join $root rtl sram16x16_ctrl.sv] \
        [file join $verilog primitives.v] [file join $verilog sky130_fd_sc_hd.v] 2>@1
} compile_log]

# exit status and output of a run of the model, reading ffff from row 5 and 0000 from row 10
# unless the arguments name other rows and words
proc run {args} {
    set reads {+row_a=5 +row_b=10 +word_a=ffff +word_b=0000}
    if {[lsearch -glob $args +row_a=*] >= 0} {
        set reads {}
    }
    set status [catch {exec vvp -n $::image {*}$reads {*}$args 2>@1} output]
    return [list $status $output]
}

# the good file with some lines replaced, as a new file
proc variant {changes} {
    set handle [open $::good]
    set text [read $handle]
    close $handle
    foreach {name value} $changes {
        regsub -line "^$name .*\$" $text "$name $value" text
    }
    return [makeFile $text variant.params]
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend values $name $value
        }
    }
    return $values
}

test compile-1 {the model and its read bench compile} -body {
    list $compiled [expr {$compiled ? $compile_log : ""}]
} -result {0 {}}

# The model's read, written out here from its equations for round parameters:
#   split = I_read / C_bl * (min(sae, word-line close) - (wl_en + decoder))
#   read = gate + sae + t0 + tau * ln(vdd / |split -+ offset|)
# with the offset taken off the split of a 1 and added to that of a 0. Icarus rounds each delay
# to the 1 ps of the model's timescale, so a read may differ from these by up to 1.5 ps.
proc expected {changes} {
    array set p {vdd 1.8 gate 0.1 wl_en 0.7 decoder 0.2 sae 1.2 close 1.3 c_bl 60 i_read 80
        offset 0.5 tau 0.1 rise 0.3 fall 0.4}
    array set p $changes
    set split [expr {double($p(i_read)) / $p(c_bl) * (min($p(sae), $p(close)) - $p(wl_en) - $p(decoder))}]
    set one [expr {$p(gate) + $p(sae) + $p(rise) + $p(tau) * log($p(vdd) / ($split - 1e-3 * $p(offset)))}]
    set zero [expr {$p(gate) + $p(sae) + $p(fall) + $p(tau) * log($p(vdd) / ($split + 1e-3 * $p(offset)))}]
    return [list $one $zero [expr {1e3 * $split}]]
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# reads of 1 and 0, their split, and the energies 1 + 16 x 0.1 and 2 + 16 x 0.2
test read-1 {read times, split and energies from the round parameters} -body {
    lassign [run +params=$good] status output
    set figures [figures $output]
    lassign [expected {}] one zero split
    list $status [near [dict get $figures read_a_ns] $one 1.5e-3] [near [dict get $figures read_b_ns] $zero 1.5e-3] \
        [dict get $figures read_ns] [dict get $figures split_a_mv] [dict get $figures split_b_mv] \
        [dict get $figures read_energy_pj] [dict get $figures write_energy_pj]
} -result {0 1 1 1.8500 400.000 400.000 2.6000 5.2000}

test read-2 {swapped t0 move the worst to the rising edge} -body {
    lassign [run +params=[variant {sense_rise_t0_ns 0.4 sense_fall_t0_ns 0.3}]] status output
    list $status [dict get [figures $output] read_a_ns] [dict get [figures $output] read_ns]
} -result {0 1.8510 1.8510}

# C_bl doubled or I_read halved halves the split, so both reads grow by about tau ln 2 (69 ps);
# the shift is checked against the equations to 2 ps.
test equation-1 {C_bl doubled moves the read by what the equations say} -body {
    set before [dict get [figures [lindex [run +params=$good] 1]] read_ns]
    lassign [run +params=[variant {c_bl_ff 120}]] status output
    set after [dict get [figures $output] read_ns]
    set shift [expr {[lindex [expected {c_bl 120}] 1] - [lindex [expected {}] 1]}]
    list $status [format %.4f $shift] [near [expr {$after - $before}] $shift 0.002] [dict get [figures $output] split_a_mv]
} -result {0 0.0692 1 200.000}

test equation-2 {I_read halved moves the read by what the equations say} -body {
    set before [dict get [figures [lindex [run +params=$good] 1]] read_ns]
    lassign [run +params=[variant {i_read_ua 40}]] status output
    set after [dict get [figures $output] read_ns]
    set shift [expr {[lindex [expected {i_read 40}] 1] - [lindex [expected {}] 1]}]
    list $status [format %.4f $shift] [near [expr {$after - $before}] $shift 0.002] [dict get [figures $output] split_b_mv]
} -result {0 0.0692 1 200.000}

test equation-3 {C_bl ten times gives a 40 mV split and the equations' read} -body {
    lassign [run +params=[variant {c_bl_ff 600}]] status output
    lassign [expected {c_bl 600}] one zero split
    list $status [format %.3f $split] [dict get [figures $output] split_a_mv] \
        [near [dict get [figures $output] read_ns] $zero 1.5e-3]
} -result {0 40.000 40.000 1}

# The word line closing at 1.0 ns stops the split at 80 / 60 x 0.1 ns = 133 mV, before sae.
test equation-4 {the split stops growing where the word line closes} -body {
    lassign [run +params=[variant {wl_off_read_ns 1.0}]] status output
    lassign [expected {close 1.0}] one zero split
    list $status [format %.3f $split] [dict get [figures $output] split_a_mv] \
        [near [dict get [figures $output] read_ns] $zero 1.5e-3]
} -result {0 133.333 133.333 1}

test rows-1 {other rows and words read back} -body {
    lassign [run +params=$good +row_a=3 +row_b=12 +word_a=a5c3 +word_b=5a3c] status output
    list $status [dict get [figures $output] read_ns]
} -result {0 1.8500}

test rows-2 {a second word equal to the first cannot be timed, and fails} -body {
    run +params=$good +row_a=3 +row_b=12 +word_a=a5c3 +word_b=a5c3
} -match glob -result {1 {*must change dout*}}

test rows-3 {missing rows fail} -body {
    run +params=$good +row_a=3 +word_a=a5c3 +word_b=5a3c
} -match glob -result {1 {*are required*}}

# The split at sae is 400 mV, so an offset just under it still reads 1 and one just over it does not.
test split-1 {an offset just under the split reads right} -body {
    lindex [run +params=[variant {offset_mv 390}]] 0
} -result 0

test split-2 {an offset just over the split reads 0 for 1} -body {
    run +params=[variant {offset_mv 410}]
} -match glob -result {1 {*row 5 read 0000, ffff expected*}}

# the write word line is open 1.8 - 0.9 = 0.9 ns
test write-1 {a flip time inside the write pulse writes} -body {
    lindex [run +params=[variant {flip_ns 0.85}]] 0
} -result 0

test write-2 {a flip time past the write pulse leaves the cells unknown} -body {
    run +params=[variant {flip_ns 0.95}]
} -match glob -result {1 {*row 5 read xxxx*}}

# bad parameter files
test fatal-1 {no parameter file named} -body {
    run
} -match glob -result {1 {*no +params=FILE*}}

test fatal-2 {a missing parameter file} -body {
    run +params=[file join $cases no_such.params]
} -match glob -result {1 {*cannot open parameter file*}}

test fatal-3 {a value with a unit} -body {
    run +params=[file join $cases model_garbled.params]
} -match glob -result {1 {*is not 'name value'*sense_fall_t0_ns 0.4ns*}}

test fatal-4 {a missing parameter} -body {
    run +params=[file join $cases model_missing.params]
} -match glob -result {1 {*has no flip_ns*}}

test fatal-5 {a parameter set twice} -body {
    run +params=[file join $cases model_twice.params]
} -match glob -result {1 {*sets c_bl_ff twice*}}

test fatal-6 {an unknown name} -body {
    run +params=[file join $cases model_unknown.params]
} -match glob -result {1 {*unknown parameter i_read_uA*}}

test fatal-7 {a zero capacitance} -body {
    run +params=[variant {c_bl_ff 0}]
} -match glob -result {1 {*sets c_bl_ff to 0*}}

cleanupTests
