# Drawing helpers shared by the periphery blocks: shapes, vias and kit devices, in um

namespace eval geometry {
    namespace export rect via1 via2 stack device
}

proc geometry::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 as Magic draws it (cut plus 0.055 um) with a metal1 landing
proc geometry::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 onto a track or a via1 landing
proc geometry::via2 {x y} {
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 to metal3 between two tracks
proc geometry::stack {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    via2 $x $y
}

# kit device centered on (x, y), gate turned horizontal when rotated
proc geometry::device {generator name x y rotated args} {
    set parameters [sky130::${generator}_defaults]
    dict set parameters guard 0
    dict set parameters topc 0
    dict set parameters botc 0
    foreach {key value} $args {
        dict set parameters $key $value
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    if {$rotated} {
        rotate 90
    }
    lassign [box values] x1 y1 x2 y2
    set left [expr {$x - ($x2 - $x1) * 0.0025}]
    set bottom [expr {$y - ($y2 - $y1) * 0.0025}]
    move to ${left}um ${bottom}um
    select clear
}
