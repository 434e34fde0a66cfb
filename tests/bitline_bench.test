# benches/bitline.sp on a stand-in column whose bit line is a known capacitor
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root benches bitline.sp]

# bl carries c_bl, blb carries c_blb; the inner nets that the deck sets exist as resistors
proc column {c_bl c_blb} {
    set lines [list \
        ".subckt stub" "R1 q 0 1meg" "R2 qb 0 1meg" "R3 qn 0 1meg" ".ends" \
        ".subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15" \
        "+ pre_n wen din sae dout bl blb vdd vss" \
        "C1 bl vss $c_bl" "C2 blb vss $c_blb" "R1 dout vss 1meg" "Xsa stub"]
    for {set row 0} {$row < 16} {incr row} { lappend lines "Xcell$row stub" }
    lappend lines ".ends"
    return [join $lines \n]
}

proc run_bitline {cells} {
    set handle [open $::deck]
    set lines [split [read $handle] \n]
    close $handle
    set dir [makeDirectory bitline_run]
    set handle [open [file join $dir run.sp] w]
    puts $handle "* bitline bench on a stand-in column"
    puts $handle ".param vdd=1.8"
    puts $handle $cells
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    set here [pwd]
    cd $dir
    set ::env(ROOT) $::root
    catch {exec ngspice -b run.sp 2>@1} log
    cd $here
    return $log
}

proc figures {log args} {
    lmap name $args {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            return "no $name"
        }
        format %.1f $value
    }
}

test bitline-bench-known {the charge of bl alone gives its capacitance, in both orders of size} -body {
    list [figures [run_bitline [column 40f 90f]] fall_ff rise_ff] [figures [run_bitline [column 80f 15f]] fall_ff rise_ff]
} -result {{40.0 40.0} {80.0 80.0}}

test bitline-bench-no-column {no column gives no figure} -body {
    figures [run_bitline ""] fall_ff
} -result {no fall_ff}

cleanupTests
