# Wiring capacitance of a routed block from its SPEF, for scripts/ctrl_netlist.tcl

# Wire capacitance of every net from the flow's SPEF: the ground part of each net, and the coupling
# between each pair of nets. A coupling capacitor is listed under both of its nets, and the two
# listings must agree. Every net's capacitors must add up to its total, so no line goes unread.
proc spef_wiring {spef_file} {
    set handle [open $spef_file]
    set lines [split [read $handle] \n]
    close $handle

    set names [dict create]
    set totals [dict create]
    set node_net [dict create]
    set entries {}
    set section ""
    set net ""
    set unit ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        switch -exact -- [lindex $words 0] {
            *C_UNIT { set unit [lrange $words 1 end]; continue }
            *NAME_MAP { set section map; continue }
            *D_NET {
                set net [lindex $words 1]
                dict set totals $net [lindex $words 2]
                set section net
                continue
            }
            *CONN - *CAP - *RES { set section [string range [lindex $words 0] 1 end]; continue }
            *END { set section ""; set net ""; continue }
        }
        switch -- $section {
            map {
                dict set names [lindex $words 0] [string map {\\ {}} [lindex $words 1]]
            }
            CONN {
                if {[lindex $words 0] ni {*P *I}} { error "SPEF: connection '$line'" }
                dict set node_net [lindex $words 1] $net
            }
            CAP {
                if {[llength $words] == 3} {
                    lappend entries [list $net [lindex $words 1] {} [lindex $words 2]]
                } elseif {[llength $words] == 4} {
                    lappend entries [list $net [lindex $words 1] [lindex $words 2] [lindex $words 3]]
                } else {
                    error "SPEF: capacitor '$line'"
                }
            }
        }
    }
    if {$unit ne "1 PF"} {
        error "SPEF: capacitance unit '$unit', 1 PF expected"
    }
    if {[dict size $totals] == 0} {
        error "SPEF: no nets in $spef_file"
    }

    set ground [dict create]
    set coupling [dict create]
    set sums [dict create]
    foreach entry $entries {
        lassign $entry net node other farads
        if {![string is double -strict $farads] || $farads < 0} { error "SPEF: capacitance '$farads' on net $net" }
        dict set sums $net [expr {[value_of $sums $net] + $farads}]
        if {$other eq ""} {
            dict set ground $net [expr {[value_of $ground $net] + $farads}]
            continue
        }
        # either node may come first
        set first [spef_node_net $node $node_net $totals]
        set second [spef_node_net $other $node_net $totals]
        if {$first eq $net} {
            set pair [list $net $second]
        } elseif {$second eq $net} {
            set pair [list $net $first]
        } else {
            error "SPEF: coupling '$node $other' under net $net has no node on it"
        }
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            error "SPEF: coupling '$node $other' joins net $net to itself"
        }
        dict set coupling $pair [expr {[value_of $coupling $pair] + $farads}]
    }
    dict for {pair farads} $coupling {
        set back [value_of $coupling [lreverse $pair]]
        if {abs($back - $farads) > 1e-3 * $farads + 1e-9} {
            error "SPEF: coupling of [join $pair { to }] is $farads pF, the other way $back pF"
        }
    }
    dict for {net total} $totals {
        set sum [value_of $sums $net]
        if {abs($sum - $total) > 1e-3 * $total + 1e-9} {
            error "SPEF: the capacitors of net $net add up to $sum pF, its total is $total pF"
        }
    }

    # nets by name, in farads
    set wiring [dict create ground {} coupling {}]
    dict for {net farads} $ground {
        dict set wiring ground [dict get $names $net] [expr {$farads * 1e-12}]
    }
    dict for {pair farads} $coupling {
        lassign $pair a b
        if {[string compare $a $b] < 0} {
            dict set wiring coupling [list [dict get $names $a] [dict get $names $b]] [expr {$farads * 1e-12}]
        }
    }
    return $wiring
}

proc value_of {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return 0.0
}

proc spef_node_net {node node_net totals} {
    if {[dict exists $node_net $node]} {
        return [dict get $node_net $node]
    }
    if {[regexp {^(\*[0-9]+):[0-9]+$} $node -> net] && [dict exists $totals $net]} {
        return $net
    }
    error "SPEF: node $node is on no net"
}
