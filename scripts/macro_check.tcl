#!/usr/bin/env tclsh
# Figures of the whole-macro benches from the samples.txt that their decks write.
# Usage: tclsh scripts/macro_check.tcl function|access|energy|energy_split|words [SAMPLES]
# SAMPLES defaults to $SIGNOFF_DIR/samples.txt. Any missing or garbled line is an error (exit 1).

set tool macro_check
source [file join [file dirname [info script]] items.tcl]

proc integer {text} {
    if {![string is integer -strict $text]} {
        fail "not an integer: '$text'"
    }
    return [expr {int($text)}]
}

# lines by their first word; ngspice's echo may quote a line
proc read_samples {file} {
    set lines [dict create]
    foreach line [read_lines $file "samples file"] {
        set line [string trim [string trim $line] \"]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        dict lappend lines [lindex $words 0] [lrange $words 1 end]
    }
    return $lines
}

proc lines_of {samples kind} {
    if {![dict exists $samples $kind]} {
        fail "no '$kind' line"
    }
    return [dict get $samples $kind]
}

proc supply {samples} {
    set lines [lines_of $samples supply]
    if {[llength $lines] != 1 || [llength [lindex $lines 0]] != 1} {
        fail "one supply value expected"
    }
    set value [number [lindex $lines 0 0]]
    if {$value <= 0} {
        fail "supply of $value V"
    }
    return $value
}

proc numbers {words count what} {
    if {[llength $words] != $count} {
        fail "$what has [llength $words] values, $count expected"
    }
    set values {}
    foreach word $words {
        lappend values [number $word]
    }
    return $values
}

proc bit {word c} {
    return [expr {($word >> $c) & 1}]
}

# initial contents, cycles, cell states, outputs and sae of a function run, as logic levels
# sampled at the end of each cycle
proc function_run {samples} {
    set half [expr {[supply $samples] / 2}]

    set contents [lrepeat 16 {}]
    foreach words [lines_of $samples initial] {
        lassign $words row word
        set row [integer $row]
        if {$row < 0 || $row > 15} { fail "initial row $row" }
        lset contents $row [integer $word]
    }
    if {[lsearch -exact $contents {}] >= 0} {
        fail "initial contents of row [lsearch -exact $contents {}] missing"
    }

    set cycles {}
    foreach words [lines_of $samples cycle] {
        if {[llength $words] != 4} { fail "cycle line '$words'" }
        lassign $words k op addr din
        if {[integer $k] != [llength $cycles]} { fail "cycle $k out of order" }
        if {$op ni {idle read write}} { fail "cycle $k does '$op'" }
        set addr [integer $addr]
        if {$addr < 0 || $addr > 15} { fail "cycle $k address $addr" }
        lappend cycles [list $op $addr [integer $din]]
    }
    set points [expr {[llength $cycles] + 1}]

    set state [dict create]
    foreach words [lines_of $samples cell] {
        set row [integer [lindex $words 0]]
        set column [integer [lindex $words 1]]
        set values {}
        foreach value [numbers [lrange $words 2 end] $points "cell $row $column"] {
            lappend values [expr {$value > $half}]
        }
        dict set state $row,$column $values
    }
    if {[dict size $state] != 256} {
        fail "[dict size $state] cells sampled, 256 expected"
    }

    set dout [dict create]
    foreach words [lines_of $samples dout] {
        set column [integer [lindex $words 0]]
        set values {}
        foreach value [numbers [lrange $words 1 end] $points "dout $column"] {
            lappend values [expr {$value > $half}]
        }
        dict set dout $column $values
    }
    if {[dict size $dout] != 16} {
        fail "[dict size $dout] outputs sampled, 16 expected"
    }
    set sae {}
    foreach value [numbers [lindex [lines_of $samples sae] 0] $points "sae"] {
        lappend sae [expr {$value > $half}]
    }
    return [list $contents $cycles $state $dout $sae]
}

# errors: read bits that differ from the stored word (16 for a read without an sae pulse) and bits
# of the written row that do not hold their new value at the end of the write cycle.
# upsets: cells that changed state across a cycle that did not write their row.
proc check_function {samples} {
    lassign [function_run $samples] contents cycles state dout sae
    set points [expr {[llength $cycles] + 1}]

    set read_errors 0
    set write_errors 0
    set k 0
    foreach cycle $cycles {
        lassign $cycle op addr din
        set point [expr {$k + 1}]
        if {$op eq "write"} {
            for {set c 0} {$c < 16} {incr c} {
                if {[lindex [dict get $state $addr,$c] $point] != [bit $din $c]} {
                    incr write_errors
                }
            }
            lset contents $addr $din
        } elseif {$op eq "read"} {
            if {![lindex $sae $point]} {
                incr read_errors 16
            } else {
                for {set c 0} {$c < 16} {incr c} {
                    if {[lindex [dict get $dout $c] $point] != [bit [lindex $contents $addr] $c]} {
                        incr read_errors
                    }
                }
            }
        }
        incr k
    }

    set upsets 0
    dict for {cell values} $state {
        set row [lindex [split $cell ,] 0]
        for {set point 1} {$point < $points} {incr point} {
            lassign [lindex $cycles [expr {$point - 1}]] op addr
            if {$op eq "write" && $addr == $row} continue
            if {[lindex $values $point] != [lindex $values [expr {$point - 1}]]} {
                incr upsets
                break
            }
        }
    }

    puts "read_errors = $read_errors"
    puts "write_errors = $write_errors"
    puts "errors = [expr {$read_errors + $write_errors}]"
    puts "upsets = $upsets"
}

# the word of each write and each read, in hex, with the word that the array held for a read
proc print_words {samples} {
    lassign [function_run $samples] contents cycles state dout sae
    set k 0
    set wrong 0
    foreach cycle $cycles {
        lassign $cycle op addr din
        set point [expr {$k + 1}]
        if {$op eq "write"} {
            puts [format "cycle %2d  write  word %2d  %04x" $k $addr $din]
            lset contents $addr $din
        } elseif {$op eq "read"} {
            set word 0
            for {set c 0} {$c < 16} {incr c} {
                set word [expr {$word | ([lindex [dict get $dout $c] $point] << $c)}]
            }
            set stored [lindex $contents $addr]
            if {![lindex $sae $point] || $word != $stored} {
                incr wrong
                set verdict "WRONG, [format %04x $stored] stored"
            } else {
                set verdict ok
            }
            puts [format "cycle %2d  read   word %2d  %04x  %s" $k $addr $word $verdict]
        }
        incr k
    }
    puts "words read wrong = $wrong"
}

# read_ns: slowest dout 50% crossing after the clock's 50% edge, over every measured read.
# split_mv: smallest bit-line split at sae, signed so that a split the wrong way is negative.
# addr_margin_ns and din_margin_ns: wl_en and wen rising after the last addr_q and din_q crossing.
# bl_to_wl_ns: the far column's driven bit line at 10% ahead of the word line at 50%, writes.
# sae_to_wl_ns: the word line falling after sae rising, reads. Both the least over their cycles.
# bl_low_ns: the longest time a write holds the far column's driven bit line under vdd/2, during
# which the other fifteen cells on that side have no pull-down tail.
proc check_access {samples} {
    supply $samples
    set read_ns {}
    foreach words [lines_of $samples read] {
        lassign [numbers $words 18 "read line"] k clock
        foreach t [lrange $words 2 end] {
            set t [number $t]
            if {$t < $clock} { fail "an output did not change in read cycle $k" }
            lappend read_ns [expr {($t - $clock) * 1e9}]
        }
    }
    set split_mv {}
    foreach words [lines_of $samples split] {
        if {[llength $words] != 18} { fail "split line has [llength $words] values, 18 expected" }
        set word [integer [lindex $words 1]]
        set c 0
        foreach d [numbers [lrange $words 2 end] 16 "split"] {
            lappend split_mv [expr {([bit $word $c] ? $d : -$d) * 1e3}]
            incr c
        }
    }
    set margins {}
    foreach {kind count} {addr 4 din 16} {
        set values {}
        foreach words [lines_of $samples $kind] {
            lassign [numbers $words [expr {$count + 3}] "$kind line"] k clock enable
            set last $clock
            foreach t [lrange $words 3 end] {
                set t [number $t]
                if {$t < $clock} { fail "a $kind bit did not change in cycle $k" }
                set last [expr {max($last, $t)}]
            }
            if {$enable < $clock} { fail "no enable edge in cycle $k" }
            lappend values [expr {($enable - $last) * 1e9}]
        }
        lappend margins [tcl::mathfunc::min {*}$values]
    }
    set orders {}
    foreach kind {bitline wordline lowline} {
        set values {}
        foreach words [lines_of $samples $kind] {
            lassign [numbers $words 4 "$kind line"] k clock first second
            if {$first < $clock || $second < $clock} { fail "a $kind edge is missing in cycle $k" }
            lappend values [expr {($second - $first) * 1e9}]
        }
        lappend orders [expr {$kind eq "lowline" ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
    }
    puts "read_ns = [format %.4f [tcl::mathfunc::max {*}$read_ns]]"
    puts "split_mv = [format %.2f [tcl::mathfunc::min {*}$split_mv]]"
    puts "addr_margin_ns = [format %.4f [lindex $margins 0]]"
    puts "din_margin_ns = [format %.4f [lindex $margins 1]]"
    puts "bl_to_wl_ns = [format %.4f [lindex $orders 0]]"
    puts "sae_to_wl_ns = [format %.4f [lindex $orders 1]]"
    puts "bl_low_ns = [format %.4f [lindex $orders 2]]"
}

# Levels of one sampled word against the word expected, as a count of wrong bits
proc wrong_bits {words half what} {
    if {[llength $words] != 19} { fail "$what line has [llength $words] values, 19 expected" }
    lassign $words k row word
    set word [integer $word]
    set wrong 0
    set c 0
    foreach value [numbers [lrange $words 3 end] 16 $what] {
        if {($value > $half) != [bit $word $c]} {
            incr wrong
        }
        incr c
    }
    return $wrong
}

# write_pj and word_max_pj: mean and largest supply energy of a write cycle. read_pj: mean energy of
# a read cycle. errors: bits of a written row that do not hold their new value at the end of the
# cycle. read_errors: outputs that differ from the stored word at the end of a read.
proc check_energy {samples} {
    set half [expr {[supply $samples] / 2}]
    set energies [dict create write {} read {}]
    foreach words [lines_of $samples energy] {
        if {[llength $words] != 3} { fail "energy line '$words'" }
        lassign $words k op joules
        set k [integer $k]
        if {![dict exists $energies $op]} { fail "energy of a '$op' cycle" }
        set joules [number $joules "energy of cycle $k"]
        if {$joules <= 0} { fail "energy of $joules J in cycle $k" }
        dict lappend energies $op [list $k $joules]
    }
    foreach op {write read} {
        if {[llength [dict get $energies $op]] == 0} { fail "no $op energy" }
    }
    set writes [dict get $energies write]
    set rows [lines_of $samples row]
    if {[llength $rows] != [llength $writes]} {
        fail "[llength $rows] written rows checked for [llength $writes] writes"
    }
    set errors 0
    foreach words $rows {
        incr errors [wrong_bits $words $half row]
    }
    set reads [lines_of $samples read]
    if {[llength $reads] != [llength [dict get $energies read]]} {
        fail "[llength $reads] reads checked for [llength [dict get $energies read]] read energies"
    }
    set read_errors 0
    foreach words $reads {
        incr read_errors [wrong_bits $words $half read]
    }

    foreach words $rows pair $writes {
        lassign $pair k joules
        if {[integer [lindex $words 0]] != $k} { fail "row line of cycle [lindex $words 0] against energy of cycle $k" }
        puts [format "write %d: row %2d word %04x  %.4f pJ" $k [lindex $words 1] [lindex $words 2] [expr {$joules * 1e12}]]
    }
    set values {}
    foreach pair $writes { lappend values [lindex $pair 1] }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set largest [tcl::mathfunc::max {*}$values]
    set values {}
    foreach pair [dict get $energies read] { lappend values [lindex $pair 1] }
    set read_mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]

    puts "writes = [llength $writes]"
    puts "write_pj = [format %.4f [expr {$mean * 1e12}]]"
    puts "word_max_pj = [format %.4f [expr {$largest * 1e12}]]"
    puts "reads = [llength $values]"
    puts "read_pj = [format %.4f [expr {$read_mean * 1e12}]]"
    puts "errors = $errors"
    puts "read_errors = $read_errors"
}

# The energy bench's figures, and the mean energy of each block's supply in writes and in reads
# (write_logic_pj, read_columns_pj), in the block order of the deck
proc check_blocks {samples} {
    set blocks {logic timing decoder columns}
    check_energy $samples
    set supply [supply $samples]
    set totals [dict create]
    foreach op {write read} {
        foreach block $blocks { dict set totals $op $block 0.0 }
    }
    set counts [dict create]
    foreach words [lines_of $samples block] {
        if {[llength $words] != [expr {2 + [llength $blocks]}]} { fail "block line '$words'" }
        set op [lindex $words 1]
        if {$op ni {write read}} { fail "block energy of a '$op' cycle" }
        dict incr counts $op
        foreach block $blocks charge [lrange $words 2 end] {
            set joules [expr {-$supply * [number $charge "charge of $block"]}]
            dict set totals $op $block [expr {[dict get $totals $op $block] + $joules}]
        }
    }
    set energies [dict create]
    foreach words [lines_of $samples energy] { dict lappend energies [lindex $words 1] [lindex $words 2] }
    foreach op {write read} {
        if {![dict exists $counts $op]} { fail "no block energy of a $op" }
        if {[dict get $counts $op] != [llength [dict get $energies $op]]} {
            fail "[dict get $counts $op] block lines for [llength [dict get $energies $op]] ${op}s"
        }
        foreach block $blocks {
            puts [format "%s_%s_pj = %.4f" $op $block [expr {[dict get $totals $op $block] / [dict get $counts $op] * 1e12}]]
        }
    }
}

lassign $argv bench file
if {$file eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "no samples file given and SIGNOFF_DIR unset"
    }
    set file [file join $::env(SIGNOFF_DIR) samples.txt]
}
switch -- $bench {
    function { check_function [read_samples $file] }
    access   { check_access [read_samples $file] }
    energy   { check_energy [read_samples $file] }
    energy_split { check_blocks [read_samples $file] }
    words    { print_words [read_samples $file] }
    default  { fail "usage: macro_check.tcl function|access|energy|energy_split|words \[SAMPLES\]" }
}
