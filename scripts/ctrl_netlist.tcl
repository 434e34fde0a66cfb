#!/usr/bin/env tclsh
# Writes the routed interface logic as a SPICE subcircuit of kit cells with its extracted wiring.
# Usage: tclsh scripts/ctrl_netlist.tcl FINAL.v FINAL.spef KIT_CELLS.spice OUT.sp
package require json

# the macro instantiates the subcircuit with this port order
set port_order {clk rst_n ce we addr0 addr1 addr2 addr3
    din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
    clk_g we_q addr_q0 addr_q1 addr_q2 addr_q3
    din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
    din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 clear}

set supply {VGND vss VNB vss VPB vdd VPWR vdd}

proc spice_name {name} {
    regsub -all {\[([0-9]+)\]} $name {\1} name
    return $name
}

# pins and device count of every kit subcircuit
proc kit_cells {kit_file} {
    set cells [dict create]
    set handle [open $kit_file]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set cells $cell pins [regexp -all -inline {\S+} $pins]
            dict set cells $cell devices 0
        } elseif {[info exists cell] && [regexp {^[XxMm]} $line]} {
            dict with cells $cell { incr devices }
        } elseif {[regexp {^\.ends} $line]} {
            unset -nocomplain cell
        }
    }
    close $handle
    return $cells
}

# Wire capacitance of every net from the flow's SPEF: the ground part of each net, and the coupling
# between each pair of nets. OpenRCX lists a coupling capacitor under both of its nets, so the pair
# sums are halved. Every net's capacitors must add up to its total, so no line goes unread.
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
        switch -glob -- [lindex $words 0] {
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
        set far [spef_node_net $other $node_net $totals]
        set pair [lsort [list $net $far]]
        dict set coupling $pair [expr {[value_of $coupling $pair] + $farads / 2}]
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
        dict set wiring coupling [list [dict get $names $a] [dict get $names $b]] [expr {$farads * 1e-12}]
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

lassign $argv verilog_file spef_file kit_file out_file
if {[llength $argv] != 4} {
    puts stderr "usage: ctrl_netlist.tcl FINAL.v FINAL.spef KIT_CELLS.spice OUT.sp"
    exit 2
}

# gate-level Verilog to JSON, kit cells as black boxes
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set json_file [file rootname $out_file].json
exec yosys -q -p "read_liberty -lib $liberty; read_verilog $verilog_file;\
    hierarchy -check -top sram16x16_ctrl; splitnets -ports; write_json $json_file" >@ stdout 2>@ stderr
set handle [open $json_file]
set design [json::json2dict [read $handle]]
close $handle
file delete $json_file
set module [dict get $design modules sram16x16_ctrl]
set kit [kit_cells $kit_file]

# ports keep their names, inner nets are n<bit>
set net_of [dict create]
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    if {[llength $bits] != 1} {
        error "port $port is not split into bits"
    }
    dict set net_of [lindex $bits 0] [spice_name $port]
}
set found [lsort [dict values $net_of]]
set net_bits [dict create]
dict for {name info} [dict get $module netnames] {
    if {[llength [dict get $info bits]] == 1} {
        dict set net_bits $name [lindex [dict get $info bits] 0]
    }
}
if {$found ne [lsort $port_order]} {
    error "ports of $verilog_file are $found, expected $port_order"
}

proc net {bit} {
    global net_of
    if {$bit eq "0" || $bit eq "1"} {
        error "constant $bit on a cell pin: tie cells are missing"
    }
    if {[dict exists $net_of $bit]} {
        return [dict get $net_of $bit]
    }
    return n$bit
}

set out [open $out_file w]
puts $out "* sram16x16_ctrl: routed interface logic in sky130_fd_sc_hd cells"
puts $out "* Generated by scripts/ctrl_netlist.tcl from the final Verilog of the OpenROAD flow (flow/run.tcl)"
puts $out "* and its OpenRCX SPEF at the platform's one (typical) RC corner; do not edit. Each net's wire"
puts $out "* capacitance to ground is one capacitor, and each pair of coupled nets one more."
puts $out ".subckt sram16x16_ctrl [join $port_order] vdd vss"

# cells in name order; fill and tap cells have no devices and are left out
set index 0
set open_pins 0
set cells [dict get $module cells]
foreach name [lsort -dictionary [dict keys $cells]] {
    set info [dict get $cells $name]
    set type [dict get $info type]
    if {![dict exists $kit $type]} {
        error "cell $type is not in $kit_file"
    }
    if {[dict get $kit $type devices] == 0} {
        continue
    }
    set connections [dict get $info connections]
    set cell_ports [dict get $design modules $type ports]
    set pins {}
    foreach pin [dict get $kit $type pins] {
        if {[dict exists $supply $pin]} {
            lappend pins [dict get $supply $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend pins [net [lindex [dict get $connections $pin] 0]]
        } elseif {[dict exists $cell_ports $pin] && [dict get $cell_ports $pin direction] eq "output"} {
            # output of a dummy clock load
            lappend pins open[incr open_pins]
        } else {
            error "pin $pin of $type ($name) is not connected"
        }
    }
    puts $out "X[incr index] [join $pins] $type"
}

# wiring
set wiring [spef_wiring $spef_file]
proc spef_net {name} {
    global net_bits
    if {![dict exists $net_bits $name]} {
        error "SPEF net $name is not in the netlist"
    }
    return [net [dict get $net_bits $name]]
}
puts $out ""
puts $out "* wiring"
set lines {}
dict for {name farads} [dict get $wiring ground] {
    lappend lines [list [spef_net $name] $farads]
}
foreach line [lsort -dictionary -index 0 $lines] {
    lassign $line node farads
    if {$farads > 0} {
        puts $out [format "Cw%s %s vss %.4gf" $node $node [expr {$farads * 1e15}]]
    }
}
set lines {}
dict for {pair farads} [dict get $wiring coupling] {
    set nodes [lsort -dictionary [list [spef_net [lindex $pair 0]] [spef_net [lindex $pair 1]]]]
    lappend lines [list {*}$nodes $farads]
}
set index 0
foreach line [lsort -dictionary -index 0 [lsort -dictionary -index 1 $lines]] {
    lassign $line a b farads
    if {$farads > 0} {
        puts $out [format "Cc%d %s %s %.4gf" [incr index] $a $b [expr {$farads * 1e15}]]
    }
}

puts $out ".ends sram16x16_ctrl"
close $out
