# scripts/spef.tcl on made-up SPEF with known answers
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts spef.tcl]

# Net a (port a, pin *3:A) and net b (pin *4:Y, node *2:1). Each net has 1 fF to ground and the
# 0.5 fF coupling between them, listed under both nets, under b with a's node first.
proc spef_text {{changes {}}} {
    set text {*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 a
*2 b\[0\]

*D_NET *1 0.0015
*CONN
*P a I
*I *3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a 0.0006
2 *3:A 0.0004
3 *3:A *2:1 0.0005
*RES
1 a *3:A 1.5
*END

*D_NET *2 0.0015
*CONN
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *4:Y 0.001
2 *3:A *2:1 0.0005
*END
}
    return [string map $changes $text]
}

proc wiring {text} {
    return [spef_wiring [makeFile $text block.spef]]
}

proc femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

test spef-known {ground per net and one coupling per pair, in farads} -body {
    set result [wiring [spef_text]]
    list [femto [dict get $result ground a]] [femto [dict get $result ground {b[0]}]] \
        [dict keys [dict get $result coupling]] [femto [lindex [dict values [dict get $result coupling]] 0]]
} -result {1.000 1.000 {{a {b[0]}}} 0.500}

test spef-one-side {a coupling listed under one of its nets only fails} -body {
    wiring [spef_text [list "2 *3:A *2:1 0.0005\n" "2 *2:1 0.0005\n"]]
} -returnCodes error -match glob -result "*the other way*"

test spef-foreign {a coupling under a net with neither node on it fails} -body {
    wiring [spef_text [list "2 *3:A *2:1 0.0005\n" "2 *3:A a 0.0005\n"]]
} -returnCodes error -match glob -result "*no node on it*"

test spef-total {capacitors that do not add up to the net's total fail} -body {
    wiring [spef_text {"*D_NET *1 0.0015" "*D_NET *1 0.003"}]
} -returnCodes error -match glob -result "*add up to*"

test spef-garbled {a garbled capacitance fails} -body {
    wiring [spef_text {"2 *3:A 0.0004" "2 *3:A 0.0x04"}]
} -returnCodes error -match glob -result "*capacitance*"

test spef-unknown-node {a coupling to a node on no net fails} -body {
    wiring [spef_text {"3 *3:A *2:1 0.0005" "3 *3:A *9:B 0.0005"}]
} -returnCodes error -match glob -result "*on no net*"

test spef-unit {a capacitance unit other than pF fails} -body {
    wiring [spef_text {"*C_UNIT 1 PF" "*C_UNIT 1 FF"}]
} -returnCodes error -match glob -result "*unit*"

test spef-empty {a file without nets fails} -body {
    wiring "*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n"
} -returnCodes error -match glob -result "*no nets*"

cleanupTests
