# Bit-line precharge and equaliser, placed at the top of the column

source [file join [file dirname [info script]] geometry.tcl]

namespace eval precharge {
    namespace import ::geometry::*
    variable height 2.79
    variable pins {
        bl    {metal2 1.45 1.33}
        blb   {metal2 4.55 1.33}
        vdd   {metal2 3.00 1.33}
        pre_n {metal1 0.20 1.25}
    }

    proc draw {} {
        variable height
        load precharge

        # pull-ups and equaliser
        device sky130_fd_pr__pfet_01v8 Xpu1 1.45 1.25 1 w 1.0 l 0.15
        device sky130_fd_pr__pfet_01v8 Xpu2 4.55 1.25 1 w 1.0 l 0.15
        device sky130_fd_pr__pfet_01v8 Xeq 3.00 1.63 0 w 0.42 l 0.15

        # pre_n gate line and its contact at the left edge
        rect poly 0.40 1.175 4.60 1.325
        rect poly 2.925 1.25 3.075 1.45
        rect poly 0.40 1.115 0.73 1.385
        rect polycont 0.48 1.165 0.65 1.335
        rect locali 0.40 1.165 0.73 1.335
        rect viali 0.48 1.165 0.65 1.335
        rect metal1 0.00 1.135 0.71 1.365

        # bit lines
        rect metal1 1.90 1.42 2.80 1.585
        rect metal1 3.20 1.42 4.10 1.585
        via1 1.45 1.47
        via1 4.55 1.47

        # vdd sources and well tap
        rect metal1 1.90 0.915 4.10 1.145
        rect nsubdiff 2.25 0.84 3.75 1.10
        rect nsubdiffcont 2.40 0.885 3.60 1.055
        rect locali 2.32 0.885 3.68 1.115
        rect viali 2.45 0.945 3.55 1.115
        via1 3.00 1.03
        rect nwell 0.60 0.66 5.40 2.15

        # substrate taps and vss rail
        foreach x {0.28 5.72} {
            rect psubdiff [expr {$x - 0.15}] 0.48 [expr {$x + 0.15}] 0.92
            rect psubdiffcont [expr {$x - 0.085}] 0.615 [expr {$x + 0.085}] 0.785
            rect locali [expr {$x - 0.085}] 0.535 [expr {$x + 0.085}] 0.865
            rect viali [expr {$x - 0.085}] 0.615 [expr {$x + 0.085}] 0.785
            rect metal1 [expr {$x - 0.19}] 0.35 [expr {$x + 0.19}] 0.95
        }
        rect metal1 0.04 0.35 5.96 0.61
        via1 0.20 0.48
        via1 5.80 0.48

        # column tracks
        foreach {x1 x2} {0.00 0.40 1.30 1.60 2.80 3.20 4.40 4.70 5.60 6.00} {
            rect metal2 $x1 0 $x2 $height
        }
    }
}
