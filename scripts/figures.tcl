#!/usr/bin/env tclsh
# Figures reduced from the per-item lines ("name = number") that a deck printed in run.log.
# Usage: tclsh scripts/figures.tcl RULE ...   with RULE one of
#   FIGURE=max:PATTERN[,PATTERN...]   largest of the matching items
#   FIGURE=min:PATTERN[,PATTERN...]   smallest of the matching items
#   FIGURE=flips:PREFIX               items PREFIX_start_K and PREFIX_end_K whose signs differ
# Patterns are glob patterns on item names. The log is $SIGNOFF_DIR/run.log, or FIGURES_LOG.
# A rule that matches no item, or an item that is not a number, is an error (exit 1).

set tool figures
source [file join [file dirname [info script]] items.tcl]

proc matching {items patterns} {
    set values {}
    foreach pattern [split $patterns ,] {
        set found 0
        dict for {name value} $items {
            if {[string match [string tolower $pattern] $name]} {
                lappend values [number $value $name]
                incr found
            }
        }
        if {!$found} {
            fail "no item matches $pattern"
        }
    }
    return $values
}

proc flips {items prefix} {
    set prefix [string tolower $prefix]
    set count 0
    set cells 0
    dict for {name value} $items {
        if {![regexp "^${prefix}_start_(.+)\$" $name -> key]} continue
        if {![dict exists $items ${prefix}_end_$key]} {
            fail "${prefix}_end_$key missing"
        }
        set start [number $value $name]
        set end [number [dict get $items ${prefix}_end_$key] ${prefix}_end_$key]
        if {$start == 0 || $end == 0} {
            fail "$prefix $key sits at its trip point"
        }
        if {($start > 0) != ($end > 0)} {
            incr count
        }
        incr cells
    }
    if {$cells == 0} {
        fail "no item ${prefix}_start_*"
    }
    return $count
}

if {[info exists ::env(FIGURES_LOG)]} {
    set log $::env(FIGURES_LOG)
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set log [file join $::env(SIGNOFF_DIR) run.log]
} else {
    fail "neither FIGURES_LOG nor SIGNOFF_DIR is set"
}
if {[llength $argv] == 0} {
    fail "no rule given"
}
set items [read_items $log]

foreach rule $argv {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(max|min|flips):(.+)$} $rule -> figure kind argument]} {
        fail "rule '$rule' not understood"
    }
    switch -- $kind {
        max   { set value [tcl::mathfunc::max {*}[matching $items $argument]] }
        min   { set value [tcl::mathfunc::min {*}[matching $items $argument]] }
        flips { set value [flips $items $argument] }
    }
    puts "$figure = $value"
}
