#!/usr/bin/env tclsh
# Data files for the datasheet plots, from the run folders of `make plots`.
# Usage: tclsh scripts/plot_data.tcl offset RUNS OUT     (RUNS holds CORNER_sample_N/run.log)
#        tclsh scripts/plot_data.tcl model RUNS OUT      (RUNS holds CORNER/command.log)

set tool plot_data
source [file join [file dirname [info script]] items.tcl]

proc figure {items name log} {
    if {![dict exists $items $name]} {
        fail "no $name in $log"
    }
    return [number [dict get $items $name] $name]
}

proc write_lines {file lines} {
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
}

# sense offset of each sample, midway between the two histories
proc offset_data {runs out} {
    set samples {}
    foreach log [glob -nocomplain -directory $runs */run.log] {
        if {![regexp {_sample_(\d+)$} [file tail [file dirname $log]] -> sample]} continue
        lappend samples [list $sample [figure [read_items $log] offset_mid_mv $log]]
    }
    if {[llength $samples] == 0} {
        fail "no sample runs under $runs"
    }
    write_lines $out [list "# sample offset_mv" {*}[lsort -index 0 -integer $samples]]
}

# model and transistor read access at each corner, in the configuration's corner order
proc model_data {runs out} {
    set lines [list "# index corner model_ns transistor_ns"]
    set index 0
    foreach corner {tt ss ff sf_hot fs_cold} {
        set log [file join $runs $corner command.log]
        set items [read_items $log]
        lappend lines [list $index $corner [figure $items read_ns $log] [figure $items transistor_read_ns $log]]
        incr index
    }
    write_lines $out $lines
}

lassign $argv kind runs out
if {$out eq ""} {
    fail "usage: plot_data.tcl offset|model RUNS OUT"
}
switch -- $kind {
    offset  { offset_data $runs $out }
    model   { model_data $runs $out }
    default { fail "unknown plot data '$kind'" }
}
