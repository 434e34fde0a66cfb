# The kit's corner sections against the skew that the design notes give: in sf the NMOS is fast and
# the PMOS slow, in fs the reverse. Drain current of a 1/0.15 device at 1.8 V and 27 C, in uA.
package require tcltest
namespace import ::tcltest::*

set expected {
    tt {nfet 476 pfet 183}
    sf {nfet 514 pfet 159}
    fs {nfet 438 pfet 207}
}

proc drain_currents {section} {
    set dir [makeDirectory skew_$section]
    set deck [file join $dir skew.sp]
    set handle [open $deck w]
    puts $handle "* one-transistor skew probe, $section"
    puts $handle ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    puts $handle ".temp 27"
    puts $handle "Vnd nd 0 1.8"
    puts $handle "Xn nd nd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    puts $handle "Vpd pd 0 0"
    puts $handle "Vps ps 0 1.8"
    puts $handle "Xp pd pd ps ps sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    puts $handle ".control"
    puts $handle "op"
    puts $handle "let nfet = -i(vnd) * 1e6"
    puts $handle "let pfet = i(vpd) * 1e6"
    puts $handle "echo nfet = \$&nfet"
    puts $handle "echo pfet = \$&pfet"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    set result {}
    foreach device {nfet pfet} {
        if {![regexp -line "^$device = (\\S+)" $log -> value]} {
            error "no $device current for $section"
        }
        lappend result $device $value
    }
    return $result
}

foreach section {tt sf fs} {
    test skew-$section "drain currents in section $section match the notes within 2%" -body {
        set measured [drain_currents $section]
        set far {}
        foreach device {nfet pfet} {
            set want [dict get $expected $section $device]
            set got [dict get $measured $device]
            if {abs($got - $want) > 0.02 * $want} {
                lappend far "$device $got uA, notes $want uA"
            }
        }
        set far
    } -result {}
}

test skew-order {ss is the slowest and ff the fastest section for both devices} -body {
    set ss [drain_currents ss]
    set ff [drain_currents ff]
    set tt [drain_currents tt]
    list [expr {[dict get $ss nfet] < [dict get $tt nfet] && [dict get $tt nfet] < [dict get $ff nfet]}] \
         [expr {[dict get $ss pfet] < [dict get $tt pfet] && [dict get $tt pfet] < [dict get $ff pfet]}]
} -result {1 1}

cleanupTests
