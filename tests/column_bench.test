# benches/column.sp on a stand-in column whose dout and cell nodes follow known levels
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root benches column.sp]

# kit cells: inverters and the register pass their input on, the load is a capacitor
proc kit_cells {} {
    return [join [list \
        ".subckt sky130_fd_sc_hd__inv_4 a vgnd vnb vpb vpwr y" "R1 a y 1k" ".ends" \
        ".subckt sky130_fd_sc_hd__dfxtp_1 clk d vgnd vnb vpb vpwr q" "C1 d vgnd 2f" "R1 q vgnd 1meg" ".ends"] \n]
}

# Column whose dout is a PWL of {time_ns level} points and whose cells 1 to 14 sit at the
# levels given (cell 0 and 15 float at 0).
proc column {dout levels} {
    set points {}
    foreach {time level} $dout { lappend points ${time}n $level }
    set lines [list \
        ".subckt stub level" "R1 level q 1k" "R2 qb 0 1meg" ".ends" \
        ".subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15" \
        "+ pre_n wen din sae dout bl blb vdd vss" \
        "Vdout dout_s vss PWL($points)" "Rdout dout_s dout 100" \
        ".subckt sa" "R1 q 0 1meg" "R2 qn 0 1meg" ".ends" "Xsa sa"]
    for {set row 0} {$row < 16} {incr row} {
        set level [expr {$row >= 1 && $row <= 14 ? [lindex $levels [expr {$row - 1}]] : 0}]
        lappend lines "Vcell$row level$row vss $level" "Xcell$row level$row stub"
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# the written data: dout follows the four reads, the idle cells alternate from 1 at row 1
set good_dout {0 0 27 0 27.2 1.8 37 1.8 37.2 0 67 0 67.2 1.8 77 1.8 77.2 0 85 0}
set good_cells {1.8 0 1.8 0 1.8 0 1.8 0 1.8 0 1.8 0 1.8 0}

proc run_column {cells} {
    set handle [open $::deck]
    set lines [split [read $handle] \n]
    close $handle
    set dir [makeDirectory column_run]
    set handle [open [file join $dir run.sp] w]
    puts $handle "* column bench on stand-in cells"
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
        expr {round($value)}
    }
}

test column-bench-clean {the right reads and idle cells count nothing} -body {
    figures [run_column "[kit_cells]\n[column $good_dout $good_cells]"] errors upsets
} -result {0 0}

test column-bench-stuck {dout stuck at either level misses two reads} -body {
    lmap level {0 1.8} {
        figures [run_column "[kit_cells]\n[column [list 0 $level 85 $level] $good_cells]"] errors
    }
} -result {2 2}

test column-bench-late-read {a read that lands after its sample counts, first and last read} -body {
    list \
        [figures [run_column "[kit_cells]\n[column {0 0 34.5 0 34.7 1.8 37 1.8 37.2 0 67 0 67.2 1.8 77 1.8 77.2 0 85 0} $good_cells]"] errors] \
        [figures [run_column "[kit_cells]\n[column {0 0 27 0 27.2 1.8 37 1.8 37.2 0 67 0 67.2 1.8 85 1.8} $good_cells]"] errors]
} -result {1 1}

test column-bench-upsets {a flipped idle cell of either value is an upset} -body {
    list \
        [figures [run_column "[kit_cells]\n[column $good_dout [lreplace $good_cells 2 2 0]]"] upsets] \
        [figures [run_column "[kit_cells]\n[column $good_dout [lreplace $good_cells 3 3 1.8]]"] upsets] \
        [figures [run_column "[kit_cells]\n[column $good_dout [lreplace [lreplace $good_cells 0 0 0] 13 13 1.8]]"] upsets]
} -result {1 1 2}

test column-bench-no-column {no column gives no figure} -body {
    figures [run_column [kit_cells]] errors upsets
} -result {no errors}

cleanupTests
