# benches/timing_gen.sp and scripts/timing_check.tcl on stand-in cells whose lines are pulses at
# known times (ns). Each access at clock edge E raises pre_n at E+0.5, go at E+0.1, wen at E+0.8,
# wl_en at E+1.0, its word line at E+1.2 and sae at E+2.5, all crossing mid-supply 0.05 ns later.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root benches timing_gen.sp]
set script [file normalize [file join [file dirname [info script]] .. scripts timing_check.tcl]]
set edges {15 25 35 45 55 65 75 115}
# row registered at each edge
set selected {15 5 25 10 35 10 45 5 55 5 65 10 75 5 115 10}

# PWL of pulses given as {rise fall} pairs in ns, with 0.1 ns edges; low is the idle level
proc pulses {list {low 0} {high 1.8}} {
    set points [list 0 $low]
    foreach pulse [lsort -real -index 0 $list] {
        lassign $pulse rise fall
        lappend points ${rise}n $low [expr {$rise + 0.1}]n $high ${fall}n $high [expr {$fall + 0.1}]n $low
    }
    return "PWL([join $points])"
}

proc shifted {times from to} {
    lmap time $times { list [expr {$time + $from}] [expr {$time + $to}] }
}

# Stand-in cells. `access` holds the accesses per line (wl_en, pre_n, wl) as lists of {rise fall}.
proc stand_ins {access} {
    set edges $::edges
    set lines {}

    # kit cells pass their input on
    lappend lines \
        ".subckt sky130_fd_sc_hd__dfxtp_1 clk d vgnd vnb vpb vpwr q" \
        "R1 d q 1k" "R2 a_891_413 vgnd 1meg" "R3 a_1059_315 vgnd 1meg" ".ends" \
        ".subckt sky130_fd_sc_hd__dlclkp_1 clk gate vgnd vnb vpb vpwr gclk" \
        "R1 clk gclk 100" "R2 a_476_413 vgnd 1meg" "R3 a_642_307 vgnd 1meg" ".ends" \
        ".subckt sky130_fd_sc_hd__buf_4 a vgnd vnb vpb vpwr x" "R1 a x 1k" ".ends" \
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0" "C1 g s 0.1f" ".ends"

    # timing generator
    lappend lines \
        ".subckt stand_in_reg vss" "R1 a_1108_47 vss 1meg" "R2 a_1283_21 vss 1meg" "R3 a_543_47 vss 1meg" \
        "R4 a_761_289 vss 1meg" ".ends" \
        ".subckt timing_gen clk_g we_q clear pre_n wl_en sae wen vdd vss" \
        "Xreg vss stand_in_reg"
    foreach node {rep_b rep t_open t_sense t_write t_release end} {
        lappend lines "R$node $node vss 1meg"
    }
    lappend lines \
        "Vpre pre_s vss [pulses [dict get $access pre_n]]" "Rpre pre_s pre_n 10" \
        "Vwl_en wl_en_s vss [pulses [dict get $access wl_en]]" "Rwl_en wl_en_s wl_en 10" \
        "Vsae sae_s vss [pulses [dict get $access sae]]" "Rsae sae_s sae 10" \
        "Vwen wen_s vss [pulses [shifted $edges 0.8 3.4]]" "Rwen wen_s wen 10" \
        "Vgo go vss [pulses [shifted $edges 0.1 5.0]]" \
        "Vrst rst_b vss [pulses [dict get $access rst_b] 1.8 0]" ".ends"

    # row decoder: word lines from `rows`, decoder nodes settling before wl_en rises at 26.05
    lappend lines ".subckt row_decoder a0 a1 a2 a3 wl_en [lmap row {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat wl$row}] vdd vss"
    for {set row 0} {$row < 16} {incr row} {
        set list {}
        if {[dict exists $access rows $row]} { set list [dict get $access rows $row] }
        set high 1.8
        if {[dict exists $access peaks $row]} { set high [dict get $access peaks $row] }
        lappend lines "Vwl$row wl${row}_s vss [pulses $list 0 $high]" "Rwl$row wl${row}_s wl$row 10"
    }
    lappend lines \
        "Va2b a2b vss [pulses {{25.25 40}}]" "Va3b a3b vss [pulses {{25.3 40}} 1.8 0]" \
        "Vla1 la_n1 vss [pulses [list [list [dict get $access la_n1] 40]]]" \
        "Vla2 la_n2 vss [pulses [list [list [dict get $access la_n2] 40]] 1.8 0]" ".ends"

    # column: blb0 falls for the write at 15 ns and dips 200 mV for the read at 25 ns,
    # din_n rises at 35.3 ns
    lappend lines \
        ".subckt bitcell bl blb wl vdd vss" "R1 q vss 1meg" "R2 qb vss 1meg" ".ends" \
        ".subckt precharge bl blb pre_n vdd" "R1 pre_n vdd 1meg" ".ends" \
        ".subckt write_driver bl blb din wen vdd vss" \
        "Vbl bl_s vss 1.8" "Rbl bl_s bl 10" \
        "Vblb blb_s vss PWL(0 1.8 15.9n 1.8 16n 0 19n 0 19.1n 1.8 26.5n 1.8 27n 1.6 28n 1.6 28.1n 1.8)" \
        "Rblb blb_s blb 10" "Vdin din_n vss [pulses {{35.3 50}}]" ".ends" \
        ".subckt sense_amp bl blb sae dout vdd vss" "R1 q vss 1meg" "R2 qn vss 1meg" \
        "Vdout dout_s vss [pulses [dict get $access dout]]" "Rdout dout_s dout 10" ".ends"
    return [join $lines \n]
}

# accesses of a clean run
proc clean {} {
    set edges $::edges
    dict create \
        wl_en [shifted $edges 1.0 3.0] pre_n [shifted $edges 0.5 4.0] sae [shifted $edges 2.5 3.8] \
        rows [dict create 5 [shifted {15 45 55 75} 1.2 2.9] 10 [shifted {25 35 65 115} 1.2 2.9]] \
        la_n1 25.35 la_n2 25.4 rst_b [shifted $edges 0.2 6.0] dout {{30 60}}
}

proc run_bench {access} {
    set handle [open $::deck]
    set lines [split [read $handle] \n]
    close $handle
    set dir [makeDirectory timing_run]
    set handle [open [file join $dir run.sp] w]
    puts $handle "* timing bench on stand-in cells"
    puts $handle ".param vdd=1.8"
    puts $handle [stand_ins $access]
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    set here [pwd]
    cd $dir
    set ::env(ROOT) $::root
    catch {exec ngspice -b run.sp > run.log 2>@1}
    set status [catch {exec tclsh $::script run.log 2>@1} output]
    cd $here
    return [list $status $output]
}

proc figures {access args} {
    lassign [run_bench $access] status output
    if {$status} {
        return "failed: $output"
    }
    lmap name $args {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "no $name" }
        set value
    }
}

proc near {values expected} {
    foreach value $values target $expected {
        if {abs($value - $target) > 0.01} { return $values }
    }
    return ok
}

# an access moved from one edge to another, on wl_en, pre_n and the row selected at the later edge
proc moved {from to} {
    set access [clean]
    foreach line {wl_en pre_n} {
        dict set access $line [lsearch -all -inline -not -index 0 -real [dict get $access $line] [expr {$from + [dict get {wl_en 1.0 pre_n 0.5} $line]}]]
        dict lappend access $line [list [expr {$to + 6}] [expr {$to + 7}]]
    }
    foreach row {5 10} {
        dict set access rows $row [lsearch -all -inline -not -index 0 -real [dict get $access rows $row] [expr {$from + 1.2}]]
    }
    set row [dict get $::selected $to]
    dict set access rows $row [linsert [dict get $access rows $row] end [list [expr {$to + 6.1}] [expr {$to + 6.9}]]]
    return $access
}

test timing-bench-clean {one access per edge, known phase timings} -body {
    set values [figures [clean] missed extra read_errors startup_stuck bl_to_wl_ns wl_to_wen_ns wen_to_pre_ns \
        sae_to_wl_ns access_ns addr_margin_ns data_margin_ns split_mv]
    list [lrange $values 0 3] [near [lrange $values 4 end] {0.26 0.5 0.6 0.4 6.01 0.6 0.5 200}]
} -result {{0 0 0 0} ok}

test timing-bench-extra-then-missed {a second access after the 35 ns edge and none after 55 ns} -body {
    figures [moved 55 35] missed extra wrong_rows
} -result {1 1 0}

test timing-bench-missed-then-extra {none after the 35 ns edge and a second one after 55 ns} -body {
    figures [moved 35 55] missed extra wrong_rows
} -result {1 1 0}

test timing-bench-rising-edge {a pulse that rises before an edge counts in the earlier window} -body {
    lmap {line rise} {wl_en 46.0 pre_n 45.5 5 46.2} {
        set access [clean]
        set key [expr {$line eq 5 ? "rows" : ""}]
        set list [dict get $access {*}$key $line]
        dict set access {*}$key $line [lmap pulse $list {
            expr {[lindex $pulse 0] == $rise ? [list 44.5 [lindex $pulse 1]] : $pulse}
        }]
        figures $access missed extra wrong_rows
    }
} -result {{1 1 0} {1 1 0} {1 0 1}}

test timing-bench-every-row {a pulse on any unselected row is a stray, rows 5 and 10 too} -body {
    lmap rows {{0 1 2 3 4 6 7 8} {9 11 12 13 14 5 10 15}} {
        set access [clean]
        foreach row $rows edge [lrange $::edges 0 7] {
            set list {}
            if {[dict exists $access rows $row]} { set list [dict get $access rows $row] }
            dict set access rows $row [linsert $list end [list [expr {$edge + 6}] [expr {$edge + 7}]]]
        }
        figures $access missed extra wrong_rows
    }
} -result {{0 0 8} {0 0 8}}

# Two rows opening together counted as one access before the word lines were counted one by one.
test timing-bench-two-rows {a second row with the selected one, or a glitch past 10% of vdd, is a stray} -body {
    set together [clean]
    dict set together rows 3 [list {36.2 37.9}]
    set glitches {}
    foreach peak {0.3 0.1} {
        set access [clean]
        dict set access rows 12 [list {56.2 56.4}]
        dict set access peaks 12 $peak
        lappend glitches [figures $access wrong_rows]
    }
    list [figures $together missed extra wrong_rows] $glitches
} -result {{0 0 1} {1 0}}

test timing-bench-selected-twice {a second pulse on the selected row is extra} -body {
    set access [clean]
    dict set access rows 10 [linsert [dict get $access rows 10] end {31.0 31.5}]
    figures $access missed extra wrong_rows
} -result {0 1 0}

test timing-bench-slowest-node {the address margin follows the slower of la_n1 and la_n2} -body {
    set access [clean]
    dict set access la_n1 25.85
    set late_1 [figures $access addr_margin_ns]
    dict set access la_n1 25.35
    dict set access la_n2 25.85
    near [list $late_1 [figures $access addr_margin_ns]] {0.15 0.15}
} -result ok

test timing-bench-startup {sae high and rst_b low at 14 ns are stuck after both starts} -body {
    set access [clean]
    dict set access sae [concat {{13 14.5}} [dict get $access sae]]
    dict set access rst_b [lreplace [dict get $access rst_b] 0 0 {13.5 21.0}]
    figures $access startup_stuck missed extra
} -result {4 0 0}

test timing-bench-read-errors {dout falling early misreads the 45 ns read} -body {
    set access [clean]
    dict set access dout {{30 50}}
    figures $access read_errors
} -result 1

test timing-bench-no-sense {a read without sae fails instead of giving a figure} -body {
    set access [clean]
    dict set access sae {}
    lindex [run_bench $access] 0
} -result 1

cleanupTests
