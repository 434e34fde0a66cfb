# Write driver: wen-gated pull-down stacks and cross-coupled keeper, below the array

source [file join [file dirname [info script]] geometry.tcl]

namespace eval write_driver {
    namespace import ::geometry::*
    variable height 5.59
    variable pins {
        bl  {metal2 1.45 2.60}
        blb {metal2 4.55 2.60}
        vdd {metal2 3.00 2.60}
        vss {metal2 0.20 2.60}
        din {metal1 0.20 3.03}
        wen {metal1 0.08 1.69}
    }

    # poly contact landing on locali
    proc polycontact {x y} {
        rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    proc draw {} {
        variable height

        # The kit's SRAM macro library has its own write_driver cell, so its folder
        # is taken off the search path before the cell is created.
        set folders {}
        foreach folder [path search] {
            if {![string match *sky130_sram_macros* $folder]} {
                lappend folders $folder
            }
        }
        path search $folders
        load write_driver

        # pull-down stacks, sharing the middle diffusion
        device sky130_fd_pr__nfet_01v8 Xdl 1.55 1.25 1 w 2.0 l 0.15
        device sky130_fd_pr__nfet_01v8 Xenl 1.55 1.69 1 w 2.0 l 0.15
        device sky130_fd_pr__nfet_01v8 Xdr 4.45 1.25 1 w 2.0 l 0.15
        device sky130_fd_pr__nfet_01v8 Xenr 4.45 1.69 1 w 2.0 l 0.15
        via1 1.45 1.91
        via1 4.55 1.91

        # wen gate line, contacted at the left edge
        rect poly 0.11 1.615 5.58 1.765
        rect poly 0.11 1.555 0.44 1.825
        polycontact 0.275 1.69
        rect locali 0.19 1.525 0.36 1.855
        rect viali 0.19 1.605 0.36 1.775
        rect metal1 0.00 1.545 0.39 1.835

        # din_n gate contact between the stacks
        rect poly 2.60 1.175 3.01 1.325
        rect poly 2.68 1.115 3.01 1.385
        polycontact 2.845 1.25
        rect locali 2.74 1.085 2.93 3.30
        rect locali 2.695 3.00 2.93 3.30
        rect locali 2.695 3.20 2.865 3.50

        # din gate contact at the right edge
        rect poly 5.56 1.115 5.89 1.385
        polycontact 5.725 1.25
        rect locali 5.64 1.085 5.81 1.415
        rect viali 5.64 1.165 5.81 1.335
        rect metal1 5.60 1.105 5.86 3.145

        # data inverter
        device sky130_fd_pr__nfet_01v8 Xdinn 3.00 2.54 0 w 0.42 l 0.15
        device sky130_fd_pr__pfet_01v8_hvt Xdinp 3.00 3.82 0 w 0.84 l 0.15
        rect poly 2.925 2.70 3.075 3.45
        rect poly 3.00 2.895 3.59 3.165
        polycontact 3.425 3.03
        rect locali 3.26 2.945 3.59 3.115
        rect viali 3.34 2.945 3.51 3.115
        rect metal1 3.04 0.61 3.30 2.75

        # din line
        rect metal1 0.00 2.915 5.86 3.145

        # keepers, gate pads below the devices
        device sky130_fd_pr__pfet_01v8 Xkl 1.67 4.01 0 w 0.42 l 0.15
        device sky130_fd_pr__pfet_01v8 Xkr 4.33 4.01 0 w 0.42 l 0.15
        foreach {gate landing} {1.67 1.99 4.33 4.01} {
            rect poly [expr {$gate - 0.075}] 3.50 [expr {$gate + 0.075}] 3.80
            rect poly [expr {$gate - 0.135}] 3.315 [expr {$gate + 0.135}] 3.645
            polycontact $gate 3.48
            rect locali [expr {$gate - 0.165}] 3.395 [expr {$gate + 0.165}] 3.565
            rect viali [expr {$gate - 0.085}] 3.395 [expr {$gate + 0.085}] 3.565
            rect metal1 [expr {min($gate, $landing) - 0.145}] 3.365 [expr {max($gate, $landing) + 0.16}] 3.595
            stack $landing 3.48
        }
        via1 1.45 3.87
        via1 4.55 3.87

        # cross-coupling on metal3
        rect metal3 1.825 2.685 2.155 3.645
        rect metal3 1.825 2.685 4.715 3.015
        via2 4.55 2.85
        rect metal3 3.845 3.315 4.175 4.365
        rect metal3 1.285 4.035 4.175 4.365
        via2 1.45 4.20

        # vdd rail and well tap
        foreach x {1.89 3.22 4.11} {
            rect metal1 [expr {$x - 0.115}] 4.10 [expr {$x + 0.115}] 4.60
        }
        rect nsubdiff 1.00 4.51 5.00 4.77
        rect nsubdiffcont 1.20 4.555 4.80 4.725
        rect locali 1.12 4.555 4.88 4.725
        rect viali 1.30 4.555 4.70 4.725
        rect metal1 1.00 4.525 5.00 4.785
        via1 3.00 4.655
        rect nwell 0.70 3.15 5.30 4.95

        # substrate tap and vss rail
        rect psubdiff 2.82 0.50 3.18 0.92
        rect psubdiffcont 2.915 0.625 3.085 0.795
        rect locali 2.915 0.545 3.085 0.875
        rect viali 2.915 0.625 3.085 0.795
        rect metal1 2.855 0.35 3.30 0.86
        rect metal1 0.04 0.35 5.96 0.61
        rect metal1 0.55 0.61 2.55 0.915
        rect metal1 3.45 0.61 5.45 0.915
        via1 0.20 0.48
        via1 5.80 0.48

        # column tracks
        foreach {x1 x2} {0.00 0.40 1.30 1.60 2.80 3.20 4.40 4.70 5.60 6.00} {
            rect metal2 $x1 0 $x2 $height
        }
    }
}
