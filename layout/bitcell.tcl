# Bitcell and the sixteen-word array of the column
namespace eval bitcell {
    variable width 6.00
    variable height 3.19

    # centre line of the word line on metal3
    variable wl_y 0.80

    variable pins [dict create \
        bl  [list metal2 1.45 1.60] \
        blb [list metal2 4.55 1.60] \
        vdd [list metal2 3.00 1.60] \
        vss [list metal2 0.20 1.60] \
        wl  [list metal3 0.20 0.80]]

    variable wl_pins {}
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2 == 0} {
            set y [expr {$row * $height + $wl_y}]
        } else {
            set y [expr {($row + 1) * $height - $wl_y}]
        }
        lappend wl_pins [list metal3 0.20 [format %.3f $y]]
    }
    unset row y
}

proc bitcell::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# paint a shape and its mirror image about x = 3.0
proc bitcell::pair {layer x0 y0 x1 y1} {
    variable width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
}

proc bitcell::device {name type w l x y} {
    set params [sky130::${type}_defaults]
    foreach {key value} [list w $w l $l nf 1 guard 0 topc 0 botc 0 \
            full_metal 0 viasrc 0 viadrn 0 viagate 0] {
        dict set params $key $value
    }
    # The pull-ups sit in the cell's own well strip, which runs along the
    # top edge and merges with the mirrored neighbour.  The generator's
    # per-device well would come too close to the pull-down diffusion.
    if {[string match *pfet* $type]} {
        dict set params dev_sub_type {}
    }
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params

    # the generator puts the lower-left corner at the box; centre it on x, y
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set left [expr {$x - ($x1 - $x0) / 400.0}]
    set bottom [expr {$y - ($y1 - $y0) / 400.0}]
    move to ${left}um ${bottom}um
    select clear
}

proc bitcell::draw {} {
    variable width
    variable height
    variable wl_y
    set h $height

    load bitcell
    edit

    # transistors
    # Each tail shares its drain diffusion with the pull-down beside it, so
    # the two generated devices overlap exactly over that contact. Their
    # centre at 1.62 keeps the drains under the q and qb contacts.
    set ny 1.62
    set ay 1.29
    set py 2.745
    device Xt2  sky130_fd_pr__nfet_01v8     0.50 0.15 0.50 $ny
    device Xpd2 sky130_fd_pr__nfet_01v8     0.50 0.15 0.94 $ny
    device Xax1 sky130_fd_pr__nfet_01v8     0.42 0.30 2.015 $ay
    device Xpu2 sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 0.94 $py
    device Xt1  sky130_fd_pr__nfet_01v8     0.50 0.15 5.50 $ny
    device Xpd1 sky130_fd_pr__nfet_01v8     0.50 0.15 5.06 $ny
    device Xax2 sky130_fd_pr__nfet_01v8     0.42 0.30 3.985 $ay
    device Xpu1 sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 5.06 $py

    # wells and taps
    rect nwell 0 2.35 $width $h
    rect psd 2.70 0.40 3.30 0.70
    rect psc 2.915 0.465 3.085 0.635
    rect locali 2.835 0.465 3.165 0.635
    rect mcon 2.915 0.465 3.085 0.635
    rect nsd 2.70 2.535 3.30 2.955
    rect nsc 2.915 2.66 3.085 2.83
    rect locali 2.835 2.66 3.165 2.83
    rect mcon 2.915 2.66 3.085 2.83

    # vertical tracks
    rect metal2 0 0 0.40 $h
    rect metal2 1.30 0 1.60 $h
    rect metal2 2.80 0 3.20 $h
    rect metal2 4.40 0 4.70 $h
    rect metal2 5.60 0 $width $h

    # ground rail and tail sources
    rect metal1 0.07 0.35 5.93 0.50
    rect metal1 2.855 0.35 3.145 0.665
    pair metal1 0.07 0.35 0.395 1.70
    pair mcon 0.195 1.40 0.365 1.57
    pair via1 0.07 1.355 0.33 1.615

    # supply rail, pull-up sources and well tap
    rect metal1 0.07 2.955 5.93 $h
    pair mcon 0.635 2.725 0.805 2.895
    pair metal1 0.605 2.665 0.835 $h
    rect metal1 2.80 2.52 3.20 $h
    rect via1 2.87 2.58 3.13 2.84

    # tail gates to the opposite bit lines
    pair poly 0.365 0.635 0.635 0.965
    pair poly 0.425 0.90 0.575 1.25
    pair pc 0.415 0.715 0.585 0.885
    pair locali 0.335 0.715 1.54 0.885
    pair mcon 1.37 0.715 1.54 0.885
    pair metal1 1.32 0.64 1.58 1.40
    pair metal1 1.32 1.12 1.835 1.41
    pair via1 1.32 0.67 1.58 0.93
    pair mcon 1.635 1.18 1.805 1.35

    # word line
    pair poly 1.865 0.635 2.20 0.965
    pair pc 1.98 0.715 2.15 0.885
    pair locali 1.90 0.715 2.23 0.885
    pair mcon 1.98 0.715 2.15 0.885
    pair metal1 1.935 0.64 2.195 0.96
    pair via1 1.935 0.67 2.195 0.93
    pair metal2 1.88 0.64 2.25 0.96
    pair via2 1.925 0.66 2.205 0.94
    rect metal3 0 [expr {$wl_y - 0.165}] $width [expr {$wl_y + 0.165}]

    # inverter gates
    pair poly 0.865 2.00 1.015 2.45
    pair poly 0.805 2.05 1.075 2.38
    pair pc 0.855 2.13 1.025 2.30
    pair locali 0.775 2.13 1.105 2.30

    # node q on local interconnect
    # The right-hand drains are joined through a jog toward the centre to
    # keep clear of the qb gate contact beside them.
    rect locali 0.775 2.13 4.685 2.30
    rect locali 2.225 1.52 2.395 2.30
    rect locali 4.515 1.79 4.925 1.96
    rect locali 4.515 1.79 4.685 2.685
    rect locali 4.515 2.515 4.925 2.685

    # node qb on metal1
    rect mcon 1.075 1.62 1.245 1.79
    rect mcon 1.075 2.60 1.245 2.77
    rect metal1 1.015 1.59 1.305 2.80
    rect metal1 1.015 2.07 5.175 2.36
    rect mcon 4.975 2.13 5.145 2.30
    rect mcon 3.605 1.20 3.775 1.37
    rect metal1 3.575 1.14 3.805 2.36

    # labels
    foreach {name layer x0 y0 x1 y1} [list \
            bl  metal2 1.30 0 1.60 $h \
            blb metal2 4.40 0 4.70 $h \
            vdd metal2 2.80 0 3.20 $h \
            vss metal2 0 0 0.40 $h \
            wl  metal3 0 [expr {$wl_y - 0.165}] 0.30 [expr {$wl_y + 0.165}]] {
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make
    }
    box 2.30um 2.13um 2.40um 2.30um
    label q c locali
    box 2.40um 2.07um 2.50um 2.36um
    label qb c metal1

    select clear
    box 0 0 ${width}um ${h}um
}

# Sixteen cells from y0 upward, odd rows flipped so that each pair shares its
# supply rail and well along the common edge.  Both ends of the array are the
# cell's bottom edge.
proc bitcell::place_array {y0} {
    variable height
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$y0 + $row * $height}]
        box 0um ${y}um 0um ${y}um
        getcell bitcell
        identify Xcell$row
        if {$row % 2 == 1} {
            upsidedown
        }
        select cell Xcell$row
        set bottom [lindex [box values] 1]
        set target [expr {round($y * 200)}]
        if {$bottom != $target} {
            move n [expr {($target - $bottom) / 200.0}]um
        }
        select clear
    }
    return [expr {16 * $height}]
}
