# model/sram16x16.sv in Icarus through model/read_bench.sv: known read times and energies from
# round parameters, and a fatal stop on every bad parameter file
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

# exit status and output of a run of the model
proc run {args} {
    set status [catch {exec vvp -n $::image {*}$args 2>@1} output]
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

# reads: gate 0.1 + sae 1.2 + sense 0.5 (rise) or 0.6 (fall); energies 1 + 16 x 0.1 and 2 + 16 x 0.2
test read-1 {read times and energies from the round parameters} -body {
    lassign [run +params=$good] status output
    list $status [figures $output]
} -result {0 {read_1_ns 1.8000 read_0_ns 1.9000 read_ns 1.9000 read_energy_pj 2.6000 write_energy_pj 5.2000}}

test read-2 {swapped sense delays give the same worst} -body {
    lassign [run +params=[variant {sense_rise_ns 0.6 sense_fall_ns 0.5}]] status output
    list $status [dict get [figures $output] read_1_ns] [dict get [figures $output] read_ns]
} -result {0 1.9000 1.9000}

# The split at sae is 80 uA / 60 fF over the 0.3 ns from the word line (0.7 + 0.2 ns) to sae
# (1.2 ns), 400 mV, so an offset just under it still reads 1 and one just over it does not.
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
} -match glob -result {1 {*gave xxxx*}}

# bad parameter files
test fatal-1 {no parameter file named} -body {
    run
} -match glob -result {1 {*no +params=FILE*}}

test fatal-2 {a missing parameter file} -body {
    run +params=[file join $cases no_such.params]
} -match glob -result {1 {*cannot open parameter file*}}

test fatal-3 {a value with a unit} -body {
    run +params=[file join $cases model_garbled.params]
} -match glob -result {1 {*is not 'name value'*sense_fall_ns 0.6ns*}}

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
