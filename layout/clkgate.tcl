# Clock gate, select divider and CLKS driver, drawn from the kit's MOS generators

namespace eval clkgate {
    variable grid 0.005

    # Rows and rails
    variable vss_rail {0 0.6}
    variable nrow_bottom 1.3
    variable track_pitch 0.5
    variable track_width 0.26
    variable row_gap 0.45

    # PMOS row under the VDD rail, NMOS row over the VSS rail, one column for each finger.
    # A device is {name w l left gate right}, and "-" leaves its row empty in that column.
    # XDRV is split into mirrored halves about "axis", the middle of the cell.
    #
    # The divider's slave side, its select drivers and the delay chain sit together left of
    # the CLKS gate, so that DCLK, DCLK_N, TOGGLE and STATE stay short. The master latch does
    # not fit there. It sits right of the gate, and MASTER, MASTER_N and MASTER_FB cross the
    # cell, which they can afford because they settle while CLK is high.
    variable columns {
        {{XPA2_P 3 0.13 PHI_A PHI_A_N VDD} {XPA2_N 1.5 0.13 PHI_A PHI_A_N VSS}}
        {{XPA1_P 1 0.13 PHI_A_N STATE VDD} {XPA1_N 0.5 0.13 PHI_A_N STATE VSS}}
        {{XSNOR_PA 3 0.13 VDD SLAVE SNOR_MID} {XSNOR_NA 1 0.13 STATE SLAVE VSS}}
        {{XSNOR_PB 3 0.13 STATE RST SNOR_MID} {XSNOR_NB 1 0.13 STATE RST VSS}}
        {{XSFB_P 2 0.13 TOGGLE STATE VDD} {XSFB_N 1 0.13 TOGGLE STATE VSS}}
        {{XPB1_P 2 0.13 PHI_B_N TOGGLE VDD} {XPB1_N 1 0.13 PHI_B_N TOGGLE VSS}}
        {{XPB2_P 3 0.13 PHI_B PHI_B_N VDD} {XPB2_N 1.5 0.13 PHI_B PHI_B_N VSS}}
        {{XTG4_P 1 0.13 TOGGLE DCLK SLAVE} {XTG4_N 0.5 0.13 TOGGLE DCLK_N SLAVE}}
        {{XTG1_P 1 0.13 TOGGLE DCLK MASTER} {XTG1_N 0.5 0.13 TOGGLE DCLK_N MASTER}}
        {{XTG3_P 1 0.13 MASTER_N DCLK_N SLAVE} {XTG3_N 0.5 0.13 MASTER_N DCLK SLAVE}}
        {{XTG2_P 1 0.13 MASTER_FB DCLK_N MASTER} {XTG2_N 0.5 0.13 MASTER_FB DCLK MASTER}}
        {{XDLY4_P 2 0.13 DCLK_N DCLK VDD} {XDLY4_N 1 0.13 DCLK_N DCLK VSS}}
        {{XDLY3_P 2 0.13 DCLK DLY2 VDD} {XDLY3_N 1 0.13 DCLK DLY2 VSS}}
        {{XDLY2_P 0.6 0.13 DLY2 DLY1 VDD} {XDLY2_N 0.3 0.13 DLY2 DLY1 VSS}}
        {{XDLY1_P 0.6 0.13 DLY1 CLK_I VDD} {XDLY1_N 0.3 0.13 DLY1 CLK_I VSS}}
        {{XGATE_PA1 2.5 0.13 CLKS_N CLK_I VDD} {XGATE_NA1 2.5 0.13 CLKS_N CLK_I GATE_MID}}
        {{XGATE_PB1 2.5 0.13 CLKS_N RST_G VDD} {XGATE_NB1 2.5 0.13 VSS RST_G GATE_MID}}
        {{XGATE_PA2 2.5 0.13 CLKS_N CLK_I VDD} {XGATE_NA2 2.5 0.13 CLKS_N CLK_I GATE_MID}}
        {{XGATE_PB2 2.5 0.13 CLKS_N RST_G VDD} {XGATE_NB2 2.5 0.13 VSS RST_G GATE_MID}}
        {{XDUM_P1 4 0.13 VDD VDD VDD} {XDUM_N1 2 0.13 VSS VSS VSS}}
        {{XDRV_P1 4 0.13 CLKS CLKS_N VDD} {XDRV_N1 2 0.13 CLKS CLKS_N VSS}}
        {{XDRV_P2 4 0.13 CLKS CLKS_N VDD} {XDRV_N2 2 0.13 CLKS CLKS_N VSS}}
        {{XDRV_P3 4 0.13 CLKS CLKS_N VDD} {XDRV_N3 2 0.13 CLKS CLKS_N VSS}}
        {{XDRV_P4 4 0.13 CLKS CLKS_N VDD} {XDRV_N4 2 0.13 CLKS CLKS_N VSS}}
        axis
        {{XDRV_P5 4 0.13 VDD CLKS_N CLKS} {XDRV_N5 2 0.13 VSS CLKS_N CLKS}}
        {{XDRV_P6 4 0.13 VDD CLKS_N CLKS} {XDRV_N6 2 0.13 VSS CLKS_N CLKS}}
        {{XDRV_P7 4 0.13 VDD CLKS_N CLKS} {XDRV_N7 2 0.13 VSS CLKS_N CLKS}}
        {{XDRV_P8 4 0.13 VDD CLKS_N CLKS} {XDRV_N8 2 0.13 VSS CLKS_N CLKS}}
        {{XDUM_P2 4 0.13 VDD VDD VDD} {XDUM_N2 2 0.13 VSS VSS VSS}}
        {{XGATE_PB3 2.5 0.13 VDD RST_G CLKS_N} {XGATE_NB3 2.5 0.13 GATE_MID RST_G VSS}}
        {{XGATE_PA3 2.5 0.13 VDD CLK_I CLKS_N} {XGATE_NA3 2.5 0.13 GATE_MID CLK_I CLKS_N}}
        {{XGATE_PB4 2.5 0.13 VDD RST_G CLKS_N} {XGATE_NB4 2.5 0.13 GATE_MID RST_G VSS}}
        {{XGATE_PA4 2.5 0.13 VDD CLK_I CLKS_N} {XGATE_NA4 2.5 0.13 GATE_MID CLK_I CLKS_N}}
        {{XMFB_P 0.5 0.13 MASTER_FB MASTER_N VDD} {XMFB_N 0.3 0.13 MASTER_FB MASTER_N VSS}}
        {{XMNAND_PA 2 0.13 MASTER_N MASTER VDD} {XMNAND_NA 2 0.13 MASTER_N MASTER MNAND_MID}}
        {{XMNAND_PB 2 0.13 MASTER_N RST_I VDD} {XMNAND_NB 2 0.13 VSS RST_I MNAND_MID}}
        {{XBUF2_P1 3 0.13 CLK_I CLK_N VDD} {XBUF2_N1 1.5 0.13 CLK_I CLK_N VSS}}
        {{XBUF2_P2 3 0.13 CLK_I CLK_N VDD} {XBUF2_N2 1.5 0.13 CLK_I CLK_N VSS}}
        {{XBUF1_P 2 0.13 CLK_N CLK VDD} {XBUF1_N 1 0.13 CLK_N CLK VSS}}
        {pin CLK}
        {{XRST1_P 1 0.13 RST RST_N VDD} {XRST1_N 0.5 0.13 RST RST_N VSS}}
        {pin RST_N}
        {{XRST2_P 2 0.13 RST_I RST VDD} {XRST2_N 1 0.13 RST_I RST VSS}}
        {{XRST3_P 0.5 0.4 RST_D RST_I VDD} {XRST3_N 0.3 0.4 RST_D RST_I VSS}}
        {{XRST4_P 1 0.4 RST_G RST_D VDD} {XRST4_N 0.5 0.4 RST_G RST_D VSS}}
    }

    # The cell keeps a fixed width, because the CLKS wire spans it and its load sets the
    # slope of the sampling edge.
    variable half_width 31.9

    # Metal2 tracks between the rows, from the bottom up. Gates come down to them on Metal1
    # and drains on Metal3, and rail terminals go out to their rail on Metal1. Nets that
    # never overlap share a track. DCLK has a track on each side of DCLK_N, because the
    # transmission gates' P and N halves share a column and take their gates from opposite
    # sides. A gate uses its net's nearest track and a drain reaches all of them.
    # PHI_B crosses the cell between static nets.
    variable tracks {
        RST_N CLK CLK_N RST_D RST_I RST PHI_B RST_G DLY1 DLY2 GATE_MID CLK_I
        {SNOR_MID MNAND_MID} MASTER_FB MASTER MASTER_N SLAVE DCLK DCLK_N DCLK
        TOGGLE STATE PHI_A_N PHI_B_N PHI_A CLKS_N
    }
}

proc clkgate::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc clkgate::rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                       [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend coords "[snap $value]um"
    }
    box {*}$coords
    paint $layer
}

# A 0.2 um via centred at x y
proc clkgate::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc clkgate::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place one generated device with its diffusion centred at x y. The generator centres its
# cell on the outline of poly and contact, so the diffusion sits off the cell's origin.
proc clkgate::device {kind name w l contact reach x y} {
    variable made
    set key "$kind $w $l $contact $reach"
    if {![info exists made($key)]} {
        if {$contact eq "top"} {
            set sides {topc 1 botc 0}
        } else {
            set sides {topc 0 botc 1}
        }
        set before [cellname list children clkgate]
        box 0 0 0 0
        magic::gencell sg13g2::$kind scratch_$name w $w l $l nf 1 m 1 {*}$sides \
            viagate 0 gate_to_polycont $reach
        foreach child [cellname list children clkgate] {
            if {[lsearch -exact $before $child] < 0} {
                set made($key) $child
            }
        }
        select cell scratch_$name
        delete
    }
    set offset [expr {($reach - 0.03) / 2 * ($contact eq "top" ? 1 : -1)}]
    set y [snap [expr {$y + $offset}]]
    set x [snap $x]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $made($key) child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc draw_clkgate {} {
    namespace eval clkgate {
        variable made
        array unset made

        cellname create clkgate
        load clkgate

        # Column pitch and the axis
        set x 0
        set places {}
        foreach column $columns {
            if {$column eq "axis"} {
                set axis $x
                continue
            }
            if {[lindex $column 0] eq "pin"} {
                set width 0.8
            } else {
                set width 0
                foreach device $column {
                    if {$device ne "-"} {
                        set width [expr {max($width, [lindex $device 2] + 0.68)}]
                    }
                }
                set width [expr {$width + 0.45}]
            }
            lappend places [expr {$x + $width / 2}]
            set x [expr {$x + $width}]
        }
        if {max($axis, $x - $axis) + 0.4 > $half_width} {
            error "clkgate: the columns need more than the cell's width"
        }
        set half $half_width
        set left [expr {-$half}]
        set right $half

        # Row heights from the widest finger of each row
        set nmax 0
        set pmax 0
        foreach column $columns {
            if {$column eq "axis" || [lindex $column 0] eq "pin"} continue
            lassign $column pdev ndev
            if {$pdev ne "-"} {set pmax [expr {max($pmax, [lindex $pdev 1])}]}
            if {$ndev ne "-"} {set nmax [expr {max($nmax, [lindex $ndev 1])}]}
        }
        set channel_bottom [expr {$nrow_bottom + $nmax + 0.37 + $row_gap}]
        set track_y {}
        set index 0
        foreach entry $tracks {
            foreach net $entry {
                dict lappend track_y $net [expr {$channel_bottom + $track_pitch * ($index + 0.5)}]
            }
            incr index
        }
        set channel_top [expr {$channel_bottom + $track_pitch * [llength $tracks]}]
        set prow_top [expr {$channel_top + $row_gap + 0.37 + $pmax}]
        set vdd_rail [list [expr {$prow_top + 0.45}] [expr {$prow_top + 1.05}]]
        # CLKS is kept narrow and well clear of the VDD rail, because its load sets the
        # slope of the sampling edge
        set clks_wire [list [expr {$prow_top + 2.05}] [expr {$prow_top + 2.35}]]
        set top [expr {[lindex $clks_wire 1] + 0.2}]

        # Devices, rail links and stubs; track_x collects the span of each net's track
        set track_x {}
        set index 0
        foreach column $columns {
            if {$column eq "axis"} continue
            set xc [expr {[lindex $places $index] - $axis}]
            incr index

            if {[lindex $column 0] eq "pin"} {
                set net [lindex $column 1]
                set yt [lindex [dict get $track_y $net] 0]
                rect metal3 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] [expr {$yt + 0.15}]
                via via2 $xc $yt
                dict lappend track_x [list $net $yt] $xc
                set pin_x($net) $xc
                label_port $net metal3 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] 0.3
                continue
            }

            lassign $column pdev ndev
            foreach device [list $pdev $ndev] side {p n} {
                if {$device eq "-"} continue
                lassign $device name w l left_net gate_net right_net
                set w [expr {double($w)}]
                set sd [expr {$l / 2 + 0.19}]
                if {$side eq "p"} {
                    set kind sg13_lv_pmos
                    set rail VDD
                    set centre [expr {$prow_top - $w / 2}]
                    set outward 1
                } else {
                    set kind sg13_lv_nmos
                    set rail VSS
                    set centre [expr {$nrow_bottom + $w / 2}]
                    set outward -1
                }
                set rail_y [expr {$outward > 0 ? [lindex $vdd_rail 0] + 0.1 : [lindex $vss_rail 1] - 0.1}]

                # Small devices get their gate contact further out, to clear the drain's Metal1
                set reach [expr {$w < 0.45 ? 0.26 : 0.22}]

                # A dummy has its gate contact on the rail side and every terminal on the rail
                if {$gate_net eq $rail} {
                    set contact [expr {$outward > 0 ? "top" : "bottom"}]
                    device $kind $name $w $l $contact $reach $xc $centre
                    rect metal1 [expr {$xc - $sd - 0.13}] $centre [expr {$xc + $sd + 0.13}] $rail_y
                    continue
                }

                set contact [expr {$outward > 0 ? "bottom" : "top"}]
                device $kind $name $w $l $contact $reach $xc $centre

                # Gate stub on Metal1 into the channel
                set yg [expr {$centre - $outward * ($w / 2 + $reach)}]
                set ys [dict get $track_y $gate_net]
                set yt [expr {$outward > 0 ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
                if {$yg > $yt} {
                    rect metal1 [expr {$xc - 0.13}] [expr {$yt - 0.15}] [expr {$xc + 0.13}] [expr {$yg + 0.1}]
                } else {
                    rect metal1 [expr {$xc - 0.13}] [expr {$yg - 0.1}] [expr {$xc + 0.13}] [expr {$yt + 0.15}]
                }
                via via1 $xc $yt
                dict lappend track_x [list $gate_net $yt] $xc

                # Source and drain: the rail on Metal1, a track or the CLKS wire on Metal3.
                # Pads are widened to the minimum metal areas.
                foreach net [list $left_net $right_net] xs [list [expr {$xc - $sd}] [expr {$xc + $sd}]] {
                    rect metal2 [expr {$xs - 0.13}] [expr {$centre - 0.3}] [expr {$xs + 0.13}] [expr {$centre + 0.3}]
                    if {$net eq $rail} {
                        rect metal1 [expr {$xs - 0.13}] [expr {min($centre, $rail_y)}] \
                            [expr {$xs + 0.13}] [expr {max($centre, $rail_y)}]
                        continue
                    }
                    if {$w < 0.45} {
                        set y1 [expr {$centre - ($outward > 0 ? 0.08 : 0.28)}]
                        rect metal1 [expr {$xs - 0.14}] $y1 [expr {$xs + 0.14}] [expr {$y1 + 0.36}]
                    }
                    if {$net eq "CLKS"} {
                        set yt [expr {[lindex $clks_wire 0] + 0.15}]
                    } else {
                        set ys [dict get $track_y $net]
                        set yt [expr {$outward > 0 ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
                        foreach y $ys {
                            via via2 $xs $y
                            dict lappend track_x [list $net $y] $xs
                        }
                    }
                    via via2 $xs $centre
                    rect metal3 [expr {$xs - 0.1}] [expr {min($centre, $yt) - 0.15}] \
                        [expr {$xs + 0.1}] [expr {max($centre, $yt) + 0.15}]
                }
            }
        }

        # Channel tracks; the selects run out to their own edges
        dict for {track xs} $track_x {
            lassign $track net yt
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            if {$net eq "PHI_A"} {set x1 $left}
            if {$net eq "PHI_B"} {set x2 $right}
            rect metal2 $x1 [expr {$yt - $track_width / 2}] $x2 [expr {$yt + $track_width / 2}]
        }

        # Rails with their taps, and the n-well of the PMOS row
        set nwell_bottom [expr {$channel_top + $row_gap + 0.37 - 0.31}]
        rect nwell [expr {$left + 0.2}] $nwell_bottom [expr {$right - 0.2}] [expr {[lindex $vdd_rail 1] + 0.35}]
        rect nsubdiff [expr {$left + 0.6}] [expr {[lindex $vdd_rail 0] + 0.1}] \
            [expr {$right - 0.6}] [expr {[lindex $vdd_rail 1] - 0.1}]
        rect nsubdiffcont [expr {$left + 0.7}] [expr {[lindex $vdd_rail 0] + 0.22}] \
            [expr {$right - 0.7}] [expr {[lindex $vdd_rail 1] - 0.22}]
        rect psubdiff [expr {$left + 0.3}] [expr {[lindex $vss_rail 0] + 0.1}] \
            [expr {$right - 0.3}] [expr {[lindex $vss_rail 1] - 0.1}]
        rect psubdiffcont [expr {$left + 0.4}] [expr {[lindex $vss_rail 0] + 0.22}] \
            [expr {$right - 0.4}] [expr {[lindex $vss_rail 1] - 0.22}]
        label_port VDD metal1 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
        label_port VSS metal1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]

        # CLKS wire. The symmetry check splits it at the axis, so that each branch
        # extracts as a net of its own.
        lassign $clks_wire y1 y2
        if {[info exists ::clks_split] && $::clks_split} {
            label_port CLKS_A metal3 $left $y1 -0.5 $y2
            label_port CLKS_B metal3 0.5 $y1 $right $y2
        } else {
            label_port CLKS metal3 $left $y1 $right $y2
        }

        # Select ports at the edges
        set y [dict get $track_y PHI_A]
        label_port PHI_A metal2 $left [expr {$y - $track_width / 2}] [expr {$left + 0.3}] [expr {$y + $track_width / 2}]
        set y [dict get $track_y PHI_B]
        label_port PHI_B metal2 [expr {$right - 0.3}] [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]

        set ::clkgate_pins [dict create \
            size [list [expr {2 * $half}] $top] \
            axis 0 \
            VDD [list metal1 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]] \
            VSS [list metal1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]] \
            CLKS [list metal3 $left [lindex $clks_wire 0] $right [lindex $clks_wire 1]] \
            PHI_A [list metal2 $left [expr {[dict get $track_y PHI_A] - $track_width / 2}] \
                       [expr {$left + 0.3}] [expr {[dict get $track_y PHI_A] + $track_width / 2}]] \
            PHI_B [list metal2 [expr {$right - 0.3}] [expr {[dict get $track_y PHI_B] - $track_width / 2}] \
                       $right [expr {[dict get $track_y PHI_B] + $track_width / 2}]]]
        foreach net {CLK RST_N} {
            set xc $pin_x($net)
            dict set ::clkgate_pins $net [list metal3 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] 0.3]
        }
        select clear
    }
}
