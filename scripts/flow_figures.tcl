# Figures of the flow bench from the logs of the flow, OpenSTA and OpenROAD.

proc flow_number {text what} {
    if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: \"$text\" is not a number"
    }
    return $text
}

# worst slack of one kind (max for setup, min for hold) from report_worst_slack
proc worst_slack {log kind} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^worst slack $kind\\s+(\\S+)\\s*$" $line -> value]} {
            lappend values [flow_number $value "worst slack $kind"]
        } elseif {[regexp "^worst slack $kind" $line]} {
            error "unparsed line: $line"
        }
    }
    if {[llength $values] != 1} {
        error "[llength $values] worst slack $kind lines, 1 expected"
    }
    return [lindex $values 0]
}

# the lowest of the slacks of every corner
proc worst_of {slacks} {
    if {[llength $slacks] == 0} {
        error "no slacks"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# violations left by the last iteration of the detailed router
proc route_violations {log} {
    set count ""
    foreach line [split $log \n] {
        if {[regexp {Number of violations\s*=\s*(\S+?)\.?\s*$} $line -> value]} {
            set count [flow_number $value "route violations"]
        }
    }
    if {$count eq ""} {
        error "no violation count in the route log"
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "route violations: $count is not a count"
    }
    return $count
}

# entries of the detailed router's DRC report, which is empty when routing is clean
proc drc_entries {report} {
    return [regexp -all -line {^\s*violation type:} $report]
}

# nets that break the antenna rules, from check_antennas
proc antenna_violations {log} {
    set nets [regexp -all -inline -line {Found (\S+) net violations} $log]
    set pins [regexp -all -inline -line {Found (\S+) pin violations} $log]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "antenna check: one net and one pin count expected"
    }
    set count [lindex $nets 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "antenna check: $count is not a count"
    }
    flow_number [lindex $pins 1] "antenna pins"
    return $count
}

# Warnings and errors of an OpenSTA log. clk_g is a clock output with no check of its own, so
# an unconstrained-endpoint warning that names clk_g alone is expected.
proc sta_problems {log} {
    set problems {}
    set lines [split $log \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^(Warning|Error)} $line]} {
            continue
        }
        set items {}
        while {[regexp {^\s+(\S+)\s*$} [lindex $lines $i+1] -> item]} {
            lappend items $item
            incr i
        }
        if {[regexp {unconstrained endpoint} $line] && $items eq "clk_g"} {
            continue
        }
        lappend problems [string trim "$line [join $items]"]
    }
    return $problems
}
