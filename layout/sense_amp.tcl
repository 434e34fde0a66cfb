# Sense amplifier block of the sram16x16 column
namespace eval sense_amp {
    variable width 6.00
    variable height 38.16
    variable pins {}
    variable mirror 0

    proc u {value} { return [expr {round($value * 200.0)}] }

    proc box_um {x1 y1 x2 y2} {
        box [u $x1] [u $y1] [u $x2] [u $y2]
    }

    # paint once, in block coordinates
    proc put {layer x1 y1 x2 y2} {
        box_um $x1 $y1 $x2 $y2
        paint $layer
    }

    # paint here and, when mirroring, at the mirror image about x = 3
    proc rect {layer x1 y1 x2 y2} {
        variable mirror
        variable width
        put $layer $x1 $y1 $x2 $y2
        if {$mirror} {
            put $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
        }
    }

    # contacts, centred on (x, y)
    proc mcon {x y} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    proc via2 {x y} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    }

    # via1 onto a track, whose own metal2 encloses it
    proc via1_track {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # metal1 up to metal3; the metal2 pad must sit in a gap between tracks
    proc stack {x y} {
        via1 $x $y
        via2 $x $y
    }

    # One finger of a kit transistor with its gate centred on (x, y) and the gate
    # contact on the given side. When mirroring, a copy named mirrorname goes to
    # the image position. Returns the y of the gate contact.
    proc device {name mirrorname type w l side x y {contact 1}} {
        variable mirror
        variable width
        set p [sky130::${type}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf 1
        dict set p guard 0
        dict set p topc [expr {$side eq "top"}]
        dict set p botc [expr {$side ne "top"}]
        if {!$contact} { dict set p viagate 0 }
        set gate [dict get {
            sky130_fd_pr__nfet_01v8 nmos
            sky130_fd_pr__nfet_01v8_lvt nmoslvt
            sky130_fd_pr__pfet_01v8 pmos
            sky130_fd_pr__pfet_01v8_hvt pmoshvt
        } $type]
        set places [list $name $x]
        if {$mirror} { lappend places $mirrorname [expr {$width - $x}] }
        foreach {instance xc} $places {
            box 0 0 0 0
            magic::gencell sky130::$type $instance {*}$p
            select cell $instance
            set bounds [box values]
            select clear
            box {*}$bounds
            select area $gate
            lassign [select bbox] gx1 gy1 gx2 gy2
            select clear
            box {*}$bounds
            select area polycont
            lassign [select bbox] px1 py1 px2 py2
            select clear
            set dx [expr {[u $xc] - ($gx1 + $gx2) / 2}]
            set dy [expr {[u $y] - ($gy1 + $gy2) / 2}]
            select cell $instance
            move $dx $dy
            select clear
            if {![info exists pad]} {
                set pad [expr {($py1 + $py2 + 2 * $dy) / 400.0}]
            }
        }
        return $pad
    }

    # A finger of the output stage with its gate contact, li only, below the
    # diffusion and centred on (x, ypad). Returns the diffusion's bottom, top
    # and middle.
    proc device_at {name mirrorname type w l x ypad} {
        set offset [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
        set bottom [expr {$ypad + $offset}]
        set pad [device $name $mirrorname $type $w $l bot $x [expr {$bottom + $w / 2.0}] 0]
        if {abs($pad - $ypad) > 0.003} {
            error "$name: gate contact at $pad, expected $ypad"
        }
        return [list $bottom [expr {$bottom + $w}] [expr {$bottom + $w / 2.0}]]
    }

    proc gate_bar {x1 x2 y {ylow ""}} {
        if {$ylow eq ""} { set ylow [expr {$y - 0.085}] }
        rect locali $x1 $ylow $x2 [expr {$y + 0.085}]
    }

    # source strip of an outer-column nmos to the vss track
    proc vss_stub {finger {x 0.48}} {
        set y [lindex $finger 2]
        rect metal1 0.07 [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$y + 0.16}]
        via1_track 0.20 $y
    }

    # source strip of an inner-column pmos to the vdd track
    proc vdd_stub {finger x} {
        set y [lindex $finger 2]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] 3.00 [expr {$y + 0.115}]
        via1_track 3.00 $y
    }

    proc ntap {x y} {
        put nsubdiff [expr {$x - 0.25}] [expr {$y - 0.20}] [expr {$x + 0.25}] [expr {$y + 0.20}]
        put nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        put locali [expr {$x - 0.20}] [expr {$y - 0.085}] [expr {$x + 0.20}] [expr {$y + 0.085}]
        put viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    proc ptap {x y} {
        rect psubdiff [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        mcon $x $y
        rect locali [expr {$x - 0.20}] [expr {$y - 0.085}] [expr {$x + 0.20}] [expr {$y + 0.085}]
        via1_track 0.20 $y
    }

    # Drain side of one input row at row edge y_edge: sources on an li bar,
    # inner drains on a metal1 bar at y_inner, outer drains reach y_outer.
    proc pair_comb {y_edge y_source y_inner y_outer} {
        set sign [expr {$y_source > $y_edge ? 1 : -1}]
        set y_li [expr {$y_source + $sign * 0.17}]
        foreach x {0.545 2.185} {
            rect locali [expr {$x - 0.085}] [expr {min($y_edge, $y_source)}] [expr {$x + 0.085}] [expr {max($y_edge, $y_source)}]
        }
        rect locali 0.46 [expr {min($y_li, $y_source)}] 3.00 [expr {max($y_li, $y_source)}]
        set far [expr {$y_inner + $sign * 0.16}]
        rect metal1 1.53 [expr {min($y_edge, $far)}] 1.76 [expr {max($y_edge, $far)}]
        rect metal1 1.53 [expr {$y_inner - 0.16}] 3.00 [expr {$y_inner + 0.16}]
        set far [expr {$y_outer + $sign * 0.16}]
        rect metal1 0.97 [expr {min($y_edge, $far)}] 1.20 [expr {max($y_edge, $far)}]
    }

    # A vss bar across the block, tied to both vss tracks, over a substrate
    # tap that keeps the middle of the block within latch-up distance. The tap
    # can leave a gap at the centre for the tail spine.
    proc shield {y {gap 0}} {
        put metal1 0.00 [expr {$y - 0.12}] 6.00 [expr {$y + 0.12}]
        via1_track 0.20 $y
        via1_track 5.80 $y
        if {$gap} {
            set pieces {0.55 2.30 3.70 5.45}
        } else {
            set pieces {0.55 5.45}
        }
        foreach {x1 x2} $pieces {
            put psubdiff $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
            put locali [expr {$x1 + 0.02}] [expr {$y - 0.125}] [expr {$x2 - 0.02}] [expr {$y + 0.125}]
            for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.50}]} {
                put psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                put viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
    }

    # Gates of one input row: inner fingers on a bar through the contacts with
    # a via to the track at x_inner, outer fingers on a bar at y_outer with its
    # via at x_outer.
    proc pair_gates {y_inner y_outer x_inner x_outer} {
        set mirror_was [set [namespace current]::mirror]
        set [namespace current]::mirror 0
        set sign [expr {$y_outer > $y_inner ? 1 : -1}]
        set left [expr {min($x_inner - 0.16, 1.77)}]
        set right [expr {max($x_inner + 0.16, 4.23)}]
        put metal1 $left [expr {$y_inner - 0.115}] $right [expr {$y_inner + 0.115}]
        via1_track $x_inner [expr {$y_inner + $sign * 0.045}]
        put metal1 0.67 [expr {$y_outer - 0.115}] 5.33 [expr {$y_outer + 0.115}]
        foreach x {0.815 5.185} {
            put metal1 [expr {$x - 0.145}] [expr {min($y_inner, $y_outer)}] [expr {$x + 0.145}] [expr {max($y_inner, $y_outer)}]
        }
        via1_track $x_outer $y_outer
        set [namespace current]::mirror $mirror_was
    }

    proc label_at {name layer x y} {
        box_um $x $y $x $y
        label $name c $layer
    }

    proc draw {} {
        variable width
        variable height
        variable mirror
        variable pins

        # create the cell in memory first, so that a cell of the same name in the
        # kit's libraries is never read in its place
        if {[lsearch -exact [cellname list allcells] sense_amp] < 0} {
            cellname create sense_amp
        }
        load sense_amp -silent
        edit
        snap internal
        select top cell
        select area
        delete
        select clear
        box 0 0 0 0

        set mirror 0

        # substrate tap and vss rail
        put metal1 0.00 0.49 6.00 0.89
        put psubdiff 0.55 0.48 5.45 0.90
        put locali 0.45 0.565 5.55 0.815
        for {set x 0.70} {$x < 5.40} {set x [expr {$x + 0.50}]} {
            put psubdiffcont [expr {$x - 0.085}] 0.605 [expr {$x + 0.085}] 0.775
            put viali [expr {$x - 0.085}] 0.605 [expr {$x + 0.085}] 0.775
        }
        via1_track 0.20 0.69
        via1_track 5.80 0.69

        set mirror 1

        # tail, split in two mirrored fingers, gates below
        set wtail 1.5
        set ytail 2.30
        set padt [device Xtail_0 Xtail_1 sky130_fd_pr__nfet_01v8 $wtail 0.15 bot 2.365 $ytail]
        set ttop [expr {$ytail + $wtail / 2}]

        # sae below the tail gates, across the block
        set ysae0 [expr {$padt - 0.02}]
        set mirror 0
        put metal1 0.00 [expr {$ysae0 - 0.10}] 6.00 [expr {$ysae0 + 0.10}]
        set mirror 1

        # vss finger out to the track, tail finger in to the centre
        set yjog [expr {$ttop + 0.25}]
        rect metal1 2.03 $ttop 2.26 [expr {$yjog + 0.10}]
        rect metal1 0.07 [expr {$yjog - 0.10}] 2.26 [expr {$yjog + 0.10}]
        via1_track 0.20 $yjog
        rect metal1 2.47 $ttop 2.70 [expr {$yjog + 0.10}]
        rect metal1 2.47 [expr {$yjog - 0.10}] 3.00 [expr {$yjog + 0.10}]

        # Input pair, common centroid over two rows (inr inl inl inr below,
        # inl inr inr inl above). The drain sides face each other, so a half turn
        # maps the pair onto itself with bl and blb, dl and dr exchanged. We keep
        # that symmetry in the wiring, with a vss shield beyond each row's gates,
        # because dl and dr must carry the same load.
        set win 2.0
        set yshield0 [expr {$yjog + 0.50}]
        set mirror 0
        shield $yshield0 1
        set mirror 1
        set pout0 [expr {$yshield0 + 0.50}]
        set bot0 [expr {$pout0 + 0.775}]
        set top0 [expr {$bot0 + $win}]
        device Xinr_0 Xinr_1 sky130_fd_pr__nfet_01v8 $win 0.25 bot 0.815 [expr {$bot0 + $win / 2}]
        set pad0 [device Xinl_0 Xinl_1 sky130_fd_pr__nfet_01v8 $win 0.25 bot 1.915 [expr {$bot0 + $win / 2}]]
        pair_gates $pad0 $pout0 1.45 4.55

        # drain channel shared by both rows
        set ys0 [expr {$top0 + 0.30}]
        set yi0 [expr {$ys0 + 0.35}]
        set yo0 [expr {$yi0 + 0.50}]
        set yo1 [expr {$yo0 + 0.50}]
        set yi1 [expr {$yo1 + 0.50}]
        set ys1 [expr {$yi1 + 0.35}]
        set bot1 [expr {$ys1 + 0.30}]
        pair_comb $top0 $ys0 $yi0 $yo0
        pair_comb $bot1 $ys1 $yi1 $yo1
        set mirror 0
        put metal1 0.97 [expr {$yo0 - 0.16}] 5.03 [expr {$yo0 + 0.16}]
        put metal1 0.97 [expr {$yo1 - 0.16}] 5.03 [expr {$yo1 + 0.16}]
        stack 2.20 $yi0
        stack 2.20 $yo1
        stack 3.80 $yo0
        stack 3.80 $yi1
        set mirror 1

        device Xinl_2 Xinl_3 sky130_fd_pr__nfet_01v8 $win 0.25 top 0.815 [expr {$bot1 + $win / 2}]
        set pad1 [device Xinr_2 Xinr_3 sky130_fd_pr__nfet_01v8 $win 0.25 top 1.915 [expr {$bot1 + $win / 2}]]
        set pout1 [expr {$pad1 + 0.50}]
        pair_gates $pad1 $pout1 4.55 1.45
        set yshield1 [expr {$pout1 + 0.50}]
        set mirror 0
        shield $yshield1

        # tail spine on li, under the bars
        mcon 3.00 $yjog
        put locali 2.50 [expr {$ttop - 0.10}] 3.50 [expr {$yjog + 0.10}]
        put locali 2.60 $ttop 3.40 $ys1
        # The spine runs on above the upper row as a stub, so that it passes the
        # gate bars of both rows alike. Without it bl took 0.04 fF more to tail.
        put locali 2.60 $ys1 3.40 [expr {$yshield1 - 0.30}]
        set mirror 1
        set ygin $yshield1

        # nmos cross-coupled pair
        set wn 2.5
        set yn [expr {$ygin + 0.20 + 1.30 + $wn / 2}]
        device Xnl_0 Xnr_0 sky130_fd_pr__nfet_01v8_lvt $wn 0.25 top 0.665 $yn
        set padn [device Xnl_1 Xnr_1 sky130_fd_pr__nfet_01v8_lvt $wn 0.25 top 1.765 $yn]
        set ntop [expr {$yn + $wn / 2}]
        set nbot [expr {$yn - $wn / 2}]

        # xl on li up to metal3, dl on metal1 below, joined by the pair's dl on metal3
        set yxl [expr {$nbot - 0.30}]
        rect locali 0.85 $nbot 1.02 $yxl
        rect locali 1.41 $nbot 1.58 $yxl
        rect locali 0.85 [expr {$yxl - 0.17}] 2.535 $yxl
        mcon 2.45 [expr {$yxl - 0.085}]
        set ystack_n [expr {$yxl - 0.085}]
        stack 2.45 $ystack_n
        set ydn [expr {$yxl - 0.72}]
        rect metal1 0.28 $nbot 0.51 [expr {$ydn + 0.12}]
        rect metal1 1.92 $nbot 2.15 [expr {$ydn + 0.12}]
        rect metal1 0.05 [expr {$ydn - 0.12}] 2.36 [expr {$ydn + 0.12}]
        stack 2.20 $ydn
        # both risers start at the foot of dl's via pad, so dl and dr have the
        # same length of metal3
        rect metal3 2.035 [expr {$yi0 - 0.165}] 2.365 $ydn
        rect metal1 0.05 $ydn 0.51 $ntop

        # pmos cross-coupled pair, gates below
        set wp 2.0
        set ygate $padn
        set ycross [expr {$ygate + 0.83}]
        set yp [expr {$ycross + 0.55 + 0.35 + $wp / 2}]
        device Xpl_0 Xpr_0 sky130_fd_pr__pfet_01v8 $wp 0.15 bot 0.90 $yp
        set padp [device Xpl_1 Xpr_1 sky130_fd_pr__pfet_01v8 $wp 0.15 bot 1.95 $yp]
        set ptop [expr {$yp + $wp / 2}]
        set ypgate $padp

        # Cross-coupling, xr to the left gates on a metal1 bar level with the nmos
        # gate contacts, xl to the right ones on a metal1 bar higher up, with a vdd
        # line between the two bars. Both nets stay on metal1 here, because xl on
        # li took 0.06 fF more to vss than xr and that alone moved the offset by
        # about 1 mV.
        set mirror 0
        put metal1 0.52 [expr {$ygate - 0.115}] 3.71 [expr {$ygate + 0.115}]
        put metal1 0.755 $ygate 1.045 $ypgate
        put metal1 1.805 $ygate 2.095 $ypgate
        stack 3.55 $ygate
        put metal1 2.29 [expr {$ycross - 0.115}] 5.45 [expr {$ycross + 0.115}]
        put metal1 2.25 [expr {$ygate + 0.30}] 3.75 [expr {$ygate + 0.53}]
        via1_track 3.00 [expr {$ygate + 0.415}]
        stack 2.45 $ycross
        foreach x {4.05 5.10} {
            put metal1 [expr {$x - 0.115}] $ycross [expr {$x + 0.115}] $ypgate
        }
        foreach x {4.235 5.335} {
            put metal1 [expr {$x - 0.115}] $ygate [expr {$x + 0.115}] $ycross
            put metal1 [expr {$x - 0.145}] [expr {$ygate - 0.115}] [expr {$x + 0.145}] [expr {$ygate + 0.215}]
        }
        foreach x {4.05 5.10} {
            put metal1 [expr {$x - 0.145}] [expr {$ypgate - 0.215}] [expr {$x + 0.145}] [expr {$ypgate + 0.115}]
        }
        set mirror 1

        # pmos sources and resets share one channel above the pmos pair
        set yvdd [expr {$ptop + 0.47}]
        rect locali 0.595 $ptop 0.765 $yvdd
        rect locali 2.085 $ptop 2.255 $yvdd
        rect locali 0.595 [expr {$yvdd - 0.17}] 3.00 $yvdd
        set mirror 0
        mcon 3.00 [expr {$yvdd - 0.085}]
        via1_track 3.00 [expr {$yvdd - 0.085}]
        set mirror 1
        set yxlp [expr {$yvdd + 0.25}]
        rect metal1 1.005 $ptop 1.235 [expr {$yxlp + 0.12}]
        rect metal1 1.615 $ptop 1.845 [expr {$yxlp + 0.12}]
        rect metal1 1.005 [expr {$yxlp - 0.16}] 2.36 [expr {$yxlp + 0.16}]
        stack 2.20 $yxlp
        rect metal3 2.035 $ystack_n 2.365 $yxlp
        set ydlp [expr {$yxlp + 0.50}]
        rect metal1 0.05 $ydn 0.20 [expr {$ydlp + 0.12}]
        rect metal1 0.05 [expr {$ydlp - 0.12}] 0.76 [expr {$ydlp + 0.12}]

        # resets: dl and xl pulled to vdd while sae is low
        set wr 0.84
        set yr [expr {$ydlp + 0.12 + 0.45 + $wr / 2}]
        device Xrdl Xrdr sky130_fd_pr__pfet_01v8 $wr 0.15 top 0.865 $yr
        set padr [device Xrxl Xrxr sky130_fd_pr__pfet_01v8 $wr 0.15 top 1.865 $yr]
        set rtop [expr {$yr + $wr / 2}]
        set rbot [expr {$yr - $wr / 2}]
        rect metal1 0.53 $rbot 0.76 $ydlp
        rect locali 1.00 $rbot 1.17 [expr {$yvdd - 0.17}]
        rect locali 1.56 $rbot 1.73 [expr {$yvdd - 0.17}]
        rect metal1 1.97 $rbot 2.20 $yxlp
        # Each half takes sae up its own riser, so the upper bar stops short of
        # the middle and stays clear of the xl/xr crossover above it. The risers
        # run over the vss tracks. Over the outer devices they took about 0.15 fF
        # more from each of dl and xl, and not evenly.
        set ysae1 $padr
        rect metal1 0.00 [expr {$ysae1 - 0.115}] 2.01 [expr {$ysae1 + 0.115}]
        stack 0.85 $ysae0
        stack 0.85 $ysae1
        foreach y [list $ysae0 $ysae1] {
            rect metal3 0.15 [expr {$y - 0.165}] 1.015 [expr {$y + 0.165}]
        }
        rect metal3 0.15 $ysae0 0.45 $ysae1

        # nwell over the pmos and resets, with its tap at the centre
        set mirror 0
        put nwell 0.30 [expr {$ycross + 0.35}] 5.70 [expr {$rtop + 0.60}]
        put nsubdiff 2.75 [expr {$yvdd + 0.05}] 3.25 [expr {$yvdd + 0.40}]
        put nsubdiffcont 2.915 [expr {$yvdd + 0.14}] 3.085 [expr {$yvdd + 0.31}]
        put locali 2.915 [expr {$yvdd - 0.17}] 3.085 [expr {$yvdd + 0.39}]
        set mirror 1

        # Output stage. Each row pairs an nmos in the outer column with a pmos in
        # the inner one, so sources reach the vss and vdd tracks with short stubs
        # and the pmos share one nwell stripe down the middle. Gate contacts carry
        # no metal1, so the drain strips can run over them.
        set mirror 0
        set na 0.70
        set pb 2.10
        set ytop_core [expr {$ysae1 + 0.115}]
        # The lower crossover line (xl) is kept 0.45 um above the sae bars. At
        # 0.30 it took 0.004 fF more from sae than xr, worth about 0.15 mV.
        set ycross_xl [expr {$ytop_core + 0.45}]
        set yshield [expr {$ycross_xl + 0.415}]
        set ycross_xr [expr {$yshield + 0.415}]
        set ygate_l [expr {$ycross_xr + 0.415}]

        # xl and xr risers on metal3
        set mirror 1
        rect metal3 2.035 $yxlp 2.365 [expr {$ygate_l + 0.165}]
        foreach y [list $ystack_n $ygate_l] {
            rect metal3 2.035 [expr {$y - 0.165}] 2.615 [expr {$y + 0.165}]
        }

        # Where a stack serves only one of the nets, only that net gets the stub
        # out to it. Mirrored dummy stubs faced each other across 0.77 um and
        # coupled xl to xr, which slowed the latch at ss.
        set mirror 0
        put metal3 2.035 [expr {$ycross - 0.165}] 2.615 [expr {$ycross + 0.165}]
        put metal3 3.385 [expr {$ygate - 0.165}] 3.965 [expr {$ygate + 0.165}]
        put metal3 2.035 [expr {$ycross_xl - 0.165}] 2.615 [expr {$ycross_xl + 0.165}]
        put metal3 3.385 [expr {$ycross_xr - 0.165}] 3.965 [expr {$ygate_l + 0.165}]

        # vdd between the risers, on metal3 over the track and on metal1 between
        # the stacks
        foreach {y1 y2} [list [expr {$yi0 - 0.2}] [expr {$ystack_n - 0.465}] \
                [expr {$ystack_n + 0.465}] [expr {$ygate - 0.465}] \
                [expr {$ycross + 0.465}] [expr {$ycross_xl - 0.465}]] {
            put metal3 2.85 $y1 3.15 $y2
            for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.3} {set y [expr {$y + 1.5}]} {
                via2 3.00 $y
            }
        }
        put metal1 2.75 [expr {$ystack_n - 0.16}] 3.25 [expr {$ystack_n + 0.16}]
        via1_track 3.00 $ystack_n
        put metal1 2.75 [expr {$yvdd - 0.245}] 3.25 [expr {$yxlp + 0.16}]

        # xl and xr cross over at two heights, xl on the lower line, with a vdd
        # line between them that both overlap by the same length
        put metal1 2.15 [expr {$yshield - 0.115}] 3.85 [expr {$yshield + 0.115}]
        via1_track 3.00 $yshield
        put metal1 2.29 [expr {$ycross_xl - 0.115}] 4.235 [expr {$ycross_xl + 0.115}]
        put metal1 1.765 [expr {$ycross_xr - 0.115}] 3.71 [expr {$ycross_xr + 0.115}]
        stack 2.45 $ycross_xl
        stack 3.55 $ycross_xr
        put metal1 3.39 $ycross_xr 3.71 $ygate_l
        put metal2 3.365 $ycross_xr 3.735 $ygate_l
        set mirror 1

        # latch drivers, gates fed from below
        set lat_n [device_at Xsetn Xrstn sky130_fd_pr__nfet_01v8 0.5 0.15 $na $ygate_l]
        set lat_p [device_at Xsetp Xrstp sky130_fd_pr__pfet_01v8_hvt 1.0 0.15 $pb $ygate_l]
        gate_bar 0.535 2.535 $ygate_l
        mcon 2.45 $ygate_l
        stack 2.45 $ygate_l
        rect metal1 1.765 [expr {$ycross_xl - 0.115}] 1.995 [lindex $lat_p 0]
        vss_stub $lat_n

        # Drains of the latch driver join on the inverter's gate bar, which is li
        # where it passes under bl (blb) and so couples less to it than metal1.
        set yset [expr {[lindex $lat_p 1] + 0.505}]
        rect metal1 0.805 [lindex $lat_n 1] 1.035 $yset
        rect metal1 2.205 [lindex $lat_p 1] 2.435 $yset
        mcon 0.92 $yset
        mcon 2.32 $yset

        # setb inverter
        set inv_n [device_at Xsin Xrin sky130_fd_pr__nfet_01v8 0.5 0.15 $na [expr {$yset + 0.015}]]
        set inv_p [device_at Xsip Xrip sky130_fd_pr__pfet_01v8 1.0 0.15 $pb $yset]
        gate_bar 0.535 2.405 $yset
        set ymid [lindex $inv_n 2]
        rect metal1 0.805 [expr {$ymid - 0.115}] 1.995 [expr {$ymid + 0.115}]
        vss_stub $inv_n
        vdd_stub $inv_p 2.32

        # output drivers, setp up on metal3 to Xqnd and setb straight up to Xqu
        set ydrive [expr {[lindex $inv_p 1] + 0.505}]
        set drv_n [device_at Xqnd Xqd sky130_fd_pr__nfet_01v8 1.0 0.15 $na $ydrive]
        set drv_p [device_at Xqu Xqnu sky130_fd_pr__pfet_01v8_hvt 2.0 0.15 $pb $ydrive]
        gate_bar 0.535 0.935 $ydrive [expr {$ydrive - 0.135}]
        gate_bar 1.795 2.265 $ydrive
        set ylow [expr {$ydrive - 0.05}]
        stack 0.85 [expr {$yset - 0.10}]
        stack 0.85 $ylow
        rect metal3 0.685 [expr {$yset - 0.10}] 1.015 $ylow
        mcon 0.85 $ylow
        rect metal1 1.765 [lindex $inv_p 1] 1.995 $ydrive
        mcon 1.88 $ydrive
        vss_stub $drv_n
        vdd_stub $drv_p 2.32

        # q and qn cross the middle on two lines, qn below
        set mirror 0
        set yqn [expr {[lindex $drv_p 1] + 0.26}]
        set yq [expr {$yqn + 0.42}]
        set yhop [expr {$yq + 0.40}]
        put metal1 0.805 [expr {$yqn - 0.115}] 4.235 [expr {$yqn + 0.115}]
        put metal1 1.765 [expr {$yq - 0.115}] 5.195 [expr {$yq + 0.115}]
        put metal1 0.805 [lindex $drv_n 1] 1.035 $yqn
        put metal1 4.965 [lindex $drv_n 1] 5.195 $yq
        put locali 1.795 [lindex $drv_p 1] 1.965 [expr {$yq + 0.085}]
        put metal1 4.005 [lindex $drv_p 1] 4.235 $yqn
        put locali 4.035 [lindex $drv_p 1] 4.205 $yhop
        foreach {x y} [list 0.92 $yqn 1.88 $yq 5.08 $yq 4.12 $yqn] {
            mcon $x $y
        }

        # keepers, drains lined up with the driver drains
        set ykeep [expr {$yhop + 0.34}]
        set mirror 1
        set keep_n [device_at Xkqn Xknn sky130_fd_pr__nfet_01v8 0.42 0.3 0.625 $ykeep]
        set keep_p [device_at Xkqp Xknp sky130_fd_pr__pfet_01v8_hvt 0.42 0.3 2.175 $ykeep]
        gate_bar 0.46 2.34 $ykeep
        set ymid [lindex $keep_n 2]
        rect metal1 0.805 [expr {$ymid - 0.115}] 1.995 [expr {$ymid + 0.115}]
        vss_stub $keep_n 0.33
        vdd_stub $keep_p 2.47
        set mirror 0
        put locali 0.835 $yqn 1.005 $ykeep
        put metal1 1.765 $yq 1.995 [lindex $keep_p 0]
        put locali 4.995 $yq 5.165 $ykeep
        put metal1 4.005 $yhop 4.235 [lindex $keep_p 0]
        mcon 4.12 $yhop

        # output buffer on qn, mirrored by the dummy load on q
        set ybuf [expr {[lindex $keep_p 1] + 0.51}]
        set mirror 1
        set buf_n [device_at Xdmn Xobn sky130_fd_pr__nfet_01v8 1.0 0.15 $na $ybuf]
        set buf_p [device_at Xdmp Xobp sky130_fd_pr__pfet_01v8_hvt 2.0 0.15 $pb $ybuf]
        gate_bar 0.535 2.265 $ybuf
        rect metal1 1.765 [lindex $keep_p 1] 1.995 $ybuf
        mcon 1.88 $ybuf
        set ymid [lindex $buf_n 2]
        rect metal1 0.805 [expr {$ymid - 0.115}] 1.995 [expr {$ymid + 0.115}]
        vss_stub $buf_n
        vdd_stub $buf_p 2.32
        set mirror 0
        set ydout [expr {[lindex $buf_p 1] + 0.255}]
        put metal1 4.005 [lindex $buf_p 1] 4.235 $ydout
        put metal1 0.00 [expr {$ydout - 0.115}] 4.235 [expr {$ydout + 0.115}]

        # nwell stripe over the pmos column pairs, tapped beside the vdd stubs
        set ywell [expr {[lindex $buf_p 1] + 0.31}]
        put nwell 1.45 [expr {$ytop_core - 0.10}] 4.55 $ywell
        foreach y [list [lindex $inv_p 2] [lindex $drv_p 2] [lindex $buf_p 2]] {
            ntap 3.00 $y
        }

        # substrate taps beside the setp stage
        set mirror 1
        ptap 0.37 [expr {$ygate_l + 1.30}]
        set mirror 0

        # top substrate tap and vss rail
        set yrail [expr {$ydout + 0.255}]
        put psubdiff 0.55 $yrail 5.45 [expr {$yrail + 0.42}]
        put locali 0.45 [expr {$yrail + 0.085}] 5.55 [expr {$yrail + 0.335}]
        put metal1 0.00 [expr {$yrail + 0.01}] 6.00 [expr {$yrail + 0.41}]
        for {set x 0.70} {$x < 5.40} {set x [expr {$x + 0.50}]} {
            put psubdiffcont [expr {$x - 0.085}] [expr {$yrail + 0.125}] [expr {$x + 0.085}] [expr {$yrail + 0.295}]
            put viali [expr {$x - 0.085}] [expr {$yrail + 0.125}] [expr {$x + 0.085}] [expr {$yrail + 0.295}]
        }
        via1_track 0.20 [expr {$yrail + 0.21}]
        via1_track 5.80 [expr {$yrail + 0.21}]

        # latch nodes, probed by the benches
        label_at qn metal1 2.60 $yqn
        label_at q metal1 2.60 $yq

        # tracks
        # The column places this block upside down, so y = 0 meets the write driver. The
        # bit-line tracks end just past the upper input row, because the 28 um of track
        # above it would only add load to every write and read.
        set height [expr {ceil(($yrail + 0.42 + 0.35) * 100 - 1e-6) / 100.0}]
        foreach {x1 x2} {0.00 0.40 2.80 3.20 5.60 6.00} {
            put metal2 $x1 0 $x2 $height
        }
        set ybit [expr {$pout1 + 0.40}]
        foreach {x1 x2} {1.30 1.60 4.40 4.70} {
            put metal2 $x1 0 $x2 $ybit
        }
        set pins [dict create \
            bl [list metal2 1.45 0.20] \
            blb [list metal2 4.55 0.20] \
            vdd [list metal2 3.00 0.20] \
            vss [list metal2 0.20 0.20] \
            sae [list metal1 0.10 $ysae0] \
            dout [list metal1 0.10 $ydout]]
    }
}
