# scripts/macro_check.tcl on made-up samples with known answers
package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts macro_check.tcl]

proc run_check {bench text} {
    set file [makeFile $text samples.txt]
    set status [catch {exec tclsh $::script $bench $file 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# Function samples for a memory that does what it is told: cycles are idle, write row 2 with 0x1234,
# read row 2, read row 1. Changes are applied through the dict `faults`.
proc function_samples {{faults {}}} {
    set cycles {{idle 0 0} {write 2 4660} {read 2 0} {read 1 0}}
    set contents [lrepeat 16 0xFFFF]
    set lines [list "supply 1.8"]
    for {set r 0} {$r < 16} {incr r} { lappend lines "initial $r 65535" }
    set k 0
    foreach c $cycles { lappend lines "cycle $k [join $c]"; incr k }

    # expected cell states and outputs at points 0 .. 4
    set history [list $contents]
    set dout_words {0}
    foreach c $cycles {
        lassign $c op addr din
        if {$op eq "write"} { lset contents $addr $din }
        lappend history $contents
        lappend dout_words [expr {$op eq "read" ? [lindex $contents $addr] : [lindex $dout_words end]}]
    }
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set values {}
            foreach point {0 1 2 3 4} {
                set v [expr {(([lindex $history $point $r] >> $c) & 1) ? 1.8 : 0.0}]
                if {[dict exists $faults cell,$r,$c,$point]} { set v [dict get $faults cell,$r,$c,$point] }
                lappend values $v
            }
            lappend lines "cell $r $c [join $values]"
        }
    }
    for {set c 0} {$c < 16} {incr c} {
        set values {}
        foreach point {0 1 2 3 4} {
            set v [expr {(([lindex $dout_words $point] >> $c) & 1) ? 1.8 : 0.0}]
            if {[dict exists $faults dout,$c,$point]} { set v [dict get $faults dout,$c,$point] }
            lappend values $v
        }
        lappend lines "\"dout $c [join $values]\""
    }
    set sae {0 0 0 1.8 1.8}
    if {[dict exists $faults sae]} { set sae [dict get $faults sae] }
    lappend lines "sae [join $sae]"
    if {[dict exists $faults drop]} {
        set lines [lsearch -all -inline -not -glob $lines [dict get $faults drop]]
    }
    return [join $lines \n]
}

test function-clean {a correct memory has no error and no upset} -body {
    lassign [run_check function [function_samples]] status output
    list $status [figure $output errors] [figure $output upsets]
} -result {0 0 0}

test function-read-bit {one wrong output bit is one error} -body {
    lassign [run_check function [function_samples {dout,5,3 0.3}]] status output
    list [figure $output read_errors] [figure $output errors]
} -result {1 1}

test function-no-sae {a read without an sae pulse counts 16 errors} -body {
    lassign [run_check function [function_samples {sae {0 0 0 0.2 1.8}}]] status output
    figure $output read_errors
} -result 16

test function-write-bit {a bit of the written row that kept its old value is an error} -body {
    lassign [run_check function [function_samples {cell,2,0,2 1.8 cell,2,0,3 1.8 cell,2,0,4 1.8}]] status output
    list [figure $output write_errors] [figure $output upsets]
} -result {1 0}

test function-upset {a cell of another row that flips is an upset, once} -body {
    lassign [run_check function [function_samples {cell,7,3,2 0.0 cell,7,3,3 0.0 cell,7,3,4 1.8}]] status output
    figure $output upsets
} -result 1

test function-upset-in-reset {a cell that flips before the first access is an upset} -body {
    lassign [run_check function [function_samples {cell,0,0,1 0.0 cell,0,0,2 0.0 cell,0,0,3 0.0 cell,0,0,4 0.0}]] status output
    figure $output upsets
} -result 1

test words-clean {the demo lists the written word and both words read back} -body {
    lassign [run_check words [function_samples]] status output
    list $status [regexp -all -line {^cycle  1  write  word  2  1234$} $output] \
        [regexp -all -line {^cycle  2  read   word  2  1234  ok$} $output] \
        [regexp -all -line {^cycle  3  read   word  1  ffff  ok$} $output] [figure $output "words read wrong"]
} -result {0 1 1 1 0}

test words-wrong-bit {a wrong output bit shows the word read and the word stored} -body {
    lassign [run_check words [function_samples {dout,4,3 0.0}]] status output
    list $status [regexp -all -line {^cycle  2  read   word  2  1224  WRONG, 1234 stored$} $output] \
        [regexp -all -line {^cycle  3  read   word  1  ffff  ok$} $output] [figure $output "words read wrong"]
} -result {0 1 1 1}

test function-missing-sae {no sae line fails} -body {
    lassign [run_check function [function_samples {drop sae*}]] status output
    list $status [string match *sae* $output]
} -result {1 1}

test function-garbled {a garbled value fails} -body {
    lassign [run_check function [function_samples {cell,4,4,2 1.8x}]] status output
    set status
} -result 1

test function-short-line {a cell line with a missing value fails} -body {
    set text [string map {"cell 9 9 1.8 1.8 1.8 1.8 1.8" "cell 9 9 1.8 1.8 1.8 1.8"} [function_samples]]
    lassign [run_check function $text] status output
    set status
} -result 1

test function-missing-file {no samples file fails} -body {
    set status [catch {exec tclsh $::script function /nonexistent/samples.txt 2>@1}]
} -result 1

# access: clock at 1 ns; reads whose slowest output is 2.5 ns and 2.0 ns after it
proc access_samples {first second} {
    set lines [list "supply 1.8"]
    set late {}
    set early {}
    for {set c 0} {$c < 16} {incr c} {
        lappend late [expr {$c == 7 ? 3.5e-9 : 3.0e-9}]
        lappend early 2.9e-9
    }
    foreach {k times} [list 4 [set $first] 5 [set $second]] {
        lappend lines "read $k 1e-9 [join $times]"
    }
    set splits {}
    for {set c 0} {$c < 16} {incr c} { lappend splits [expr {$c % 2 ? 0.1 : -0.1}] }
    lappend lines "split 4 43690 [join $splits]"
    lset splits 3 0.065
    lappend lines "split 5 43690 [join $splits]"
    lappend lines "addr 2 1e-9 2.5e-9 2.0e-9 2.2e-9 2.1e-9 1.9e-9"
    set din {}
    for {set i 0} {$i < 16} {incr i} { lappend din 1.5e-9 }
    lappend lines "din 2 1e-9 2.0e-9 [join $din]"
    lappend lines "bitline 2 1e-9 1.6e-9 1.75e-9" "bitline 3 11e-9 11.5e-9 11.9e-9"
    lappend lines "wordline 4 21e-9 22.0e-9 22.3e-9" "wordline 5 31e-9 32.1e-9 32.15e-9"
    lappend lines "lowline 2 1e-9 1.7e-9 4.2e-9" "lowline 3 11e-9 11.6e-9 14.7e-9"
    return [join $lines \n]
}

test access-known {slowest output, smallest split and margins} -body {
    lassign [run_check access [access_samples late early]] status output
    list [figure $output read_ns] [figure $output split_mv] [figure $output addr_margin_ns] [figure $output din_margin_ns]
} -result {2.5000 65.00 0.3000 0.5000}

test access-far-column {least bit-line lead and word-line lag over their cycles} -body {
    lassign [run_check access [access_samples late early]] status output
    list [figure $output bl_to_wl_ns] [figure $output sae_to_wl_ns]
} -result {0.1500 0.0500}

test access-low-bitline {longest time a driven bit line stays low, in either order} -body {
    lassign [run_check access [access_samples late early]] status first
    set text [string map {"lowline 2 1e-9 1.7e-9 4.2e-9" "lowline 2 1e-9 1.7e-9 5.2e-9"} [access_samples late early]]
    lassign [run_check access $text] status second
    list [figure $first bl_low_ns] [figure $second bl_low_ns]
} -result {3.1000 3.5000}

test access-low-bitline-never-restored {a bit line left low fails} -body {
    set text [string map {"lowline 3 11e-9 11.6e-9 14.7e-9" "lowline 3 11e-9 11.6e-9 -1"} [access_samples late early]]
    lassign [run_check access $text] status output
    set status
} -result 1

test access-far-column-order {the least lead is found in either order} -body {
    set text [string map {"bitline 2 1e-9 1.6e-9 1.75e-9" "bitline 2 1e-9 1.6e-9 2.0e-9"
        "bitline 3 11e-9 11.5e-9 11.9e-9" "bitline 3 11e-9 11.5e-9 11.6e-9"
        "wordline 4 21e-9 22.0e-9 22.3e-9" "wordline 4 21e-9 22.0e-9 21.98e-9"} [access_samples late early]]
    lassign [run_check access $text] status output
    list [figure $output bl_to_wl_ns] [figure $output sae_to_wl_ns]
} -result {0.1000 -0.0200}

test access-far-column-missing-edge {a bit line that never fell fails} -body {
    set text [string map {"bitline 3 11e-9 11.5e-9" "bitline 3 11e-9 -1"} [access_samples late early]]
    lassign [run_check access $text] status output
    set status
} -result 1

test access-far-column-no-line {no wordline line fails} -body {
    set text [join [lsearch -all -inline -not -glob [split [access_samples late early] \n] wordline*] \n]
    lassign [run_check access $text] status output
    set status
} -result 1

test access-order {the slowest read is found in either order} -body {
    lassign [run_check access [access_samples early late]] status output
    figure $output read_ns
} -result 2.5000

test access-wrong-way {a split the wrong way is negative} -body {
    set text [string map {"split 4 43690 -0.1 0.1" "split 4 43690 0.02 0.1"} [access_samples late early]]
    lassign [run_check access $text] status output
    figure $output split_mv
} -result -20.00

test access-no-edge {an output that never changed fails} -body {
    set text [string map {"read 5 1e-9 2.9e-9" "read 5 1e-9 -1"} [access_samples late early]]
    lassign [run_check access $text] status output
    set status
} -result 1

test access-missing {no din line fails} -body {
    set text [join [lsearch -all -inline -not -glob [split [access_samples late early] \n] din*] \n]
    lassign [run_check access $text] status output
    set status
} -result 1

# energy: writes of 0xFFFF into rows 5 and 6, the second with bit 0 left low, then reads of rows 5
# and 6 whose outputs match the stored words
proc energy_samples {first second {read_energies {2e-12 4e-12}}} {
    set ones {}
    for {set c 0} {$c < 16} {incr c} { lappend ones 1.8 }
    set lines [list "supply 1.8" "energy 2 write $first" "row 2 5 65535 [join $ones]" \
        "energy 3 write $second"]
    set low [lreplace $ones 0 0 0.1]
    lappend lines "row 3 6 65535 [join $low]"
    lassign $read_energies one two
    lappend lines "energy 4 read $one" "read 4 5 65535 [join $ones]"
    lappend lines "energy 5 read $two" "read 5 6 65534 [join $low]"
    return [join $lines \n]
}

test energy-known {mean and largest write, mean read, and a bit that was not written} -body {
    lassign [run_check energy [energy_samples 1e-12 3e-12]] status output
    list $status [figure $output write_pj] [figure $output word_max_pj] [figure $output read_pj] \
        [figure $output errors] [figure $output read_errors] [figure $output writes] [figure $output reads]
} -result {0 2.0000 3.0000 3.0000 1 0 2 2}

test energy-order {the largest word is found in either order} -body {
    lassign [run_check energy [energy_samples 3e-12 1e-12]] status output
    list [figure $output write_pj] [figure $output word_max_pj]
} -result {2.0000 3.0000}

test energy-words {each word's energy is printed with its row and data} -body {
    lassign [run_check energy [energy_samples 1e-12 3e-12]] status output
    list [regexp -line {^write 2: row  5 word ffff  1.0000 pJ$} $output] \
        [regexp -line {^write 3: row  6 word ffff  3.0000 pJ$} $output]
} -result {1 1}

test energy-read-wrong {an output that differs from the stored word is a read error} -body {
    set text [string map {"read 5 6 65534 0.1" "read 5 6 65534 1.8"} [energy_samples 1e-12 3e-12]]
    lassign [run_check energy $text] status output
    figure $output read_errors
} -result 1

test energy-garbled {a garbled energy fails} -body {
    lassign [run_check energy [energy_samples 1e-12 nan]] status output
    set status
} -result 1

test energy-garbled-read {a garbled read energy fails} -body {
    lassign [run_check energy [energy_samples 1e-12 3e-12 {2e-12 2e-1x}]] status output
    set status
} -result 1

test energy-no-reads {a run without reads fails} -body {
    set text [join [lsearch -all -inline -not -regexp [split [energy_samples 1e-12 3e-12] \n] {^(energy [0-9]+ read|read)}] \n]
    lassign [run_check energy $text] status output
    list $status [string match "*no read energy*" $output]
} -result {1 1}

test energy-missing-row {a write without its row check fails} -body {
    set text [join [lsearch -all -inline -not -glob [split [energy_samples 1e-12 3e-12] \n] "row 3 *"] \n]
    lassign [run_check energy $text] status output
    set status
} -result 1

test energy-unknown-op {an energy of a cycle that is neither a write nor a read fails} -body {
    set text [string map {"energy 4 read" "energy 4 idle"} [energy_samples 1e-12 3e-12]]
    lassign [run_check energy $text] status output
    set status
} -result 1

# energy by block: the energy samples above with the charge of each block's supply in each cycle
proc block_samples {} {
    set lines [list [energy_samples 1e-12 3e-12]]
    lappend lines "block 2 write -1e-13 -2e-13 -3e-13 -4e-13" "block 3 write -3e-13 -2e-13 -5e-13 -8e-13" \
        "block 4 read -1e-13 -3e-13 0 -1e-12" "block 5 read -2e-13 -3e-13 -1e-13 -2e-12"
    return [join $lines \n]
}

test energy-split-known {mean energy of each block's supply, writes and reads apart} -body {
    lassign [run_check energy_split [block_samples]] status output
    list $status [lmap name {write_logic_pj write_timing_pj write_decoder_pj write_columns_pj
        read_logic_pj read_timing_pj read_decoder_pj read_columns_pj write_pj} {figure $output $name}]
} -result {0 {0.3600 0.3600 0.7200 1.0800 0.2700 0.5400 0.0900 2.7000 2.0000}}

test energy-split-doubled {twice the timing generator's charge gives twice its energy, the rest unchanged} -body {
    set text [string map {"block 2 write -1e-13 -2e-13" "block 2 write -1e-13 -4e-13" "block 3 write -3e-13 -2e-13" "block 3 write -3e-13 -4e-13"} [block_samples]]
    lassign [run_check energy_split $text] status output
    list $status [lmap name {write_logic_pj write_timing_pj write_decoder_pj write_columns_pj} {figure $output $name}]
} -result {0 {0.3600 0.7200 0.7200 1.0800}}

test energy-split-garbled {a garbled block charge fails} -body {
    lassign [run_check energy_split [string map {"-5e-13" "-5e-1x"} [block_samples]]] status output
    set status
} -result 1

test energy-split-missing {a write without its block line fails} -body {
    set text [join [lsearch -all -inline -not -glob [split [block_samples] \n] "block 3 *"] \n]
    lassign [run_check energy_split $text] status output
    list $status [string match "*1 block lines for 2 writes*" $output]
} -result {1 1}

test energy-split-short {a block line with a block missing fails} -body {
    lassign [run_check energy_split [string map {"block 4 read -1e-13 -3e-13 0" "block 4 read -1e-13 -3e-13"} [block_samples]]] status output
    set status
} -result 1

cleanupTests
