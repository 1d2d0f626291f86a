# Bootstrapped switch pair of one channel, drawn as channel B (clock side on the left)

namespace eval bsw {
    variable pitch 1.1
    variable xrows 26.2
    variable xsel 5.2
    variable right 48.5
    variable yswitch 8.4
    variable band 1.2
    variable topwidth 0.4
}

# Drawing helpers, all in um

proc bsw::rect {layer x1 y1 x2 y2} {
    set fmt {%.3fum}
    box [format $fmt [expr {min($x1, $x2)}]] [format $fmt [expr {min($y1, $y2)}]] \
        [format $fmt [expr {max($x1, $x2)}]] [format $fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc bsw::hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc bsw::vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc bsw::via {kind x y {width 0.3} {height 0.3}} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $kind [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Via from metal FROM up to metal TO
proc bsw::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
        if {$level > $from} {
            via metal$level $x $y 0.4 0.4
        }
    }
}

# Substrate or well tie: diffusion, contacts and metal1 over the rectangle
proc bsw::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.05}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.05}]
    rect metal1 $x1 $y1 $x2 $y2
}

# One finger from the kit's generator, centred on x y; gates contacted at both ends
proc bsw::device {type name w l x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 \
        topc 1 botc 1 viagate 0 {*}$args
    select cell $name
    set area [box values]
    set cx [expr {([lindex $area 0] + [lindex $area 2]) / 2.0}]
    set cy [expr {([lindex $area 1] + [lindex $area 3]) / 2.0}]
    move [format %.3fum [expr {$x - $cx}]] [format %.3fum [expr {$y - $cy}]]
    select clear

    # the bare gate contacts are under the metal1 minimum area
    foreach end {1 -1} {
        rect metal1 [expr {$x - 0.3}] [expr {$y + $end * ($w / 2.0 + 0.14)}] \
            [expr {$x + 0.3}] [expr {$y + $end * ($w / 2.0 + 0.3)}]
    }
}

# x of the left (-1) or right (+1) source/drain strip
proc bsw::strip_x {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.19)}]
}

# Metal2 strip of a finger carried on to a via centred at y
proc bsw::strip {x y l side to} {
    set end [expr {$to > $y ? $to + 0.15 : $to - 0.15}]
    vwire metal2 [strip_x $x $l $side] $y $end
}

# Metal1 from the gate contact at end (+1 top, -1 bottom) on to y
proc bsw::gate {x y w end to} {
    vwire metal1 $x [expr {$y + $end * ($w / 2.0 + 0.2)}] $to 0.16
}

# Dummy: drain, source and gate joined in metal1 over its top end
proc bsw::short {x y w l end} {
    set reach [expr {$l / 2.0 + 0.34}]
    rect metal1 [expr {$x - $reach}] [expr {$y + $end * ($w / 2.0 - 0.15)}] \
        [expr {$x + $reach}] [expr {$y + $end * ($w / 2.0 + 0.3)}]
}

# Select, its clock and select inputs, and the shared OFF bus on the axis
proc bsw::draw_select {} {
    variable pitch
    variable xsel
    set clkx 2.6

    for {set k 0} {$k <= 13} {incr k} {
        set x [expr {$xsel + $k * $pitch}]
        if {$k == 0 || $k == 13} {
            device pmos dsel$k 1 0.13 $x 0
            short $x 0 1 0.13 1
        } else {
            device pmos XMSELP$k 1 0.13 $x 0
            via via2 [strip_x $x 0.13 -1] 0 0.2 0.3
            gate $x 0 1 1 1.3
            gate $x 0 1 -1 -1.3
        }
        strip $x 0 0.13 1 -1.8
        strip $x 0 0.13 1 1.8
        via via1 [strip_x $x 0.13 1] 1.8 0.2 0.2
        via via1 [strip_x $x 0.13 1] -1.8 0.2 0.2
    }

    # CLKS rails on both gate ends, fed from the left edge
    set last [expr {$xsel + 12 * $pitch + 0.13}]
    foreach y {1.2 -1.2} {
        hwire metal1 $y [expr {$clkx - 0.15}] $last
        via via1 $clkx $y
    }
    vwire metal2 $clkx -2.85 1.35
    via via2 $clkx 0
    via via2 $clkx -2.7
    hwire metal3 0 0 [expr {$clkx + 0.15}] 0.3

    # PHI finger at the end of the row, its VDD strip joined to the dummy
    set xphi [expr {$xsel + 14 * $pitch}]
    device pmos XMSELPHI 2 0.13 $xphi 0
    rect metal2 [expr {$xphi - 0.945}] -0.5 [expr {$xphi - 0.155}] 0.5
    via via2 [strip_x $xphi 0.13 1] 0 0.2 0.3
    gate $xphi 0 2 1 2.85
    rect metal1 [expr {$xphi - 0.7}] 2.55 [expr {$xphi + 0.08}] 2.85
    stack [expr {$xphi - 0.55}] 2.7 1 3

    # Well and VDD ties of the row
    rect nwell [expr {$xsel - 0.9}] -2.2 [expr {$xphi + 0.9}] 2.2
    foreach y {1.8 -1.8} {
        tap n [expr {$xsel - 0.3}] [expr {$y - 0.15}] [expr {$xsel + 13 * $pitch + 0.5}] [expr {$y + 0.15}]
        hwire metal1 $y 1.1 [expr {$xsel - 0.3}] 0.3
        via via1 1.25 $y
    }

    # Series NMOS pair, CLKS finger next to OFF
    set xn1 [expr {$xphi + 1.9}]
    set xn2 [expr {$xn1 + $pitch}]
    device nmos XMSELN1 4 0.13 $xn1 0
    device nmos XMSELN2 4 0.13 $xn2 0
    via via2 [strip_x $xn1 0.13 -1] 0 0.2 0.3
    rect metal2 [expr {$xn1 + 0.155}] -1.97 [expr {$xn2 - 0.155}] 1.97
    gate $xn1 0 4 -1 -2.85
    stack $xn1 -2.7 1 3
    hwire metal3 -2.7 [expr {$clkx - 0.15}] [expr {$xn1 + 0.15}] 0.3
    gate $xn2 0 4 1 2.85
    stack $xn2 2.7 1 3
    hwire metal3 2.7 0 [expr {$xn2 + 0.15}] 0.3

    # VSS tie beside the pair, joined to the tie strips under the rows
    set xtie [expr {$xn2 + 1.0}]
    foreach y {-1.2 0 1.2} {
        rect metal2 [strip_x $xn2 0.13 1] [expr {$y - 0.15}] [expr {$xtie + 0.15}] [expr {$y + 0.15}]
        via via1 $xtie $y 0.2 0.2
    }
    tap p [expr {$xtie - 0.15}] -2.2 [expr {$xtie + 0.15}] 2.2
    foreach y {2.0 -2.0} {
        stack $xtie $y 1 3
        hwire metal3 $y 0.3 [expr {$xtie + 0.15}]
        via via2 0.45 $y
    }

    # OFF bus on the axis, out to the last pull-down finger
    hwire metal3 0 [expr {$xsel + $pitch - 0.4}] [expr {$bsw::xrows + 8 * $pitch}] 0.3
}

# ON, OFF_LATE and PHI_N inverters above the select row
proc bsw::draw_inverters {} {
    set ntop 6.0
    set pbot 7.6
    set input 6.8
    # name, x, pmos w l, nmos w l, driven by the stage before
    set stages {
        PH 5.5 1 0.13 0.5 0.13 0
        ON 7.5 2 0.13 1 0.13 0
        LATE1 9.3 0.5 0.3 0.3 0.3 1
        LATE2 11.1 0.5 0.3 0.3 0.3 1
        LATE3 12.9 1 0.13 0.5 0.13 1
    }
    set previous ""
    foreach {name x pw pl nw nl chained} $stages {
        set yn [expr {$ntop - $nw / 2.0}]
        set yp [expr {$pbot + $pw / 2.0}]
        device nmos XM${name}N $nw $nl $x $yn
        device pmos XM${name}P $pw $pl $x $yp
        if {$nw < 0.5} {
            # the narrow finger's contact metal is under the minimum area
            rect metal1 [expr {$x - 0.7}] [expr {$yn - 0.105}] [expr {$x - 0.19}] [expr {$yn + 0.105}]
            rect metal1 [expr {$x + 0.19}] [expr {$yn - 0.105}] [expr {$x + 0.7}] [expr {$yn + 0.105}]
        }

        # supplies on the left strips, output on the right
        strip $x $yn $nl -1 4.15
        via via1 [strip_x $x $nl -1] 4.15 0.2 0.2
        strip $x $yp $pl -1 10.4
        via via1 [strip_x $x $pl -1] 10.4 0.2 0.2
        set out [strip_x $x $pl 1]
        vwire metal2 $out $yn $yp

        gate $x $yn $nw 1 $input
        gate $x $yp $pw -1 $input
        if {$chained} {
            rect metal2 $previous [expr {$input - 0.15}] [expr {$previous + 0.6}] [expr {$input + 0.15}]
            via via1 [expr {$previous + 0.45}] $input
            hwire metal1 $input [expr {$previous + 0.3}] $x
        }
        set previous $out
        set output($name) $out
        set ypmos($name) $yp
    }
    rect nwell 4.5 7.2 13.9 10.9
    tap p 4.5 4.0 13.9 4.3
    hwire metal1 4.15 0.3 4.5 0.3
    via via1 0.45 4.15
    tap n 4.8 10.25 13.6 10.55
    hwire metal1 10.4 1.1 4.8 0.3
    via via1 1.25 10.4

    # PHI in from its track, PHI_N out to the XMHOLD tracks
    vwire metal2 4.8 2.7 6.95
    via via2 4.8 2.7
    via via1 4.8 $input
    hwire metal1 $input 4.8 5.5
    vwire metal2 $output(PH) $ypmos(PH) 9.15
    via via2 $output(PH) 9.0 0.2 0.3
    hwire metal3 9.0 1.9 [expr {$output(PH) + 0.1}] 0.3
    vwire metal2 2.0 -1.55 9.15
    foreach y {9.0 1.4 -1.4} {
        via via2 2.0 $y
    }

    # OFF in from the PHI finger's drain strip
    set xoff [bsw::strip_x [expr {$bsw::xsel + 14 * $bsw::pitch}] 0.13 1]
    vwire metal2 $xoff 0 6.95
    via via2 $xoff $input 0.2 0.3
    hwire metal3 $input 6.65 [expr {$xoff + 0.1}] 0.3
    stack 6.8 $input 1 3
    hwire metal1 $input 6.8 7.5

    # ON and OFF_LATE up to their tracks over the rows
    vwire metal2 $output(ON) $ypmos(ON) 13.75
    via via2 $output(ON) 13.6 0.2 0.3
    vwire metal2 $output(LATE3) $ypmos(LATE3) 11.35
    via via2 $output(LATE3) 11.2 0.2 0.3

    # both sides take ON and OFF_LATE down the left margin
    vwire metal2 3.2 -13.75 13.75
    vwire metal2 3.7 -11.35 11.35
    foreach s {1 -1} {
        via via2 3.2 [expr {$s * 13.6}]
        via via2 3.7 [expr {$s * 11.2}]
        hwire metal3 [expr {$s * 13.6}] 3.05 [expr {$bsw::xrows + 9.25}]
        hwire metal3 [expr {$s * 11.2}] 3.55 [expr {$bsw::xrows + 6.45}]
    }
}

# One side of the pair: s = 1 for XP (above the axis), -1 for XN
proc bsw::draw_side {s} {
    variable pitch
    variable xrows
    variable right
    variable yswitch
    variable band
    variable topwidth
    if {$s > 0} {
        set side XP
        set cross XMDP
    } else {
        set side XN
        set cross XMDN
    }
    set va [expr {$s * 2.6}]
    set vb [expr {$s * 5.0}]
    set vc [expr {$s * $yswitch}]

    # VSS tie strip between the axis and the pull-downs
    tap p [expr {$xrows - 1.75}] [expr {$s * 0.65}] [expr {$xrows + 17 * $pitch + 0.4}] [expr {$s * 0.95}]

    # Pull-downs: dummy, XMOFF1..8, XMHOLD, dummy
    for {set j 0} {$j <= 10} {incr j} {
        set x [expr {$xrows + $j * $pitch}]
        if {$j == 0 || $j == 10} {
            device nmos ${side}_doff$j 1 0.13 $x $va
            short $x $va 1 0.13 $s
        } elseif {$j == 9} {
            device nmos ${side}_XMHOLD 1 0.13 $x $va
        } else {
            device nmos ${side}_XMOFF$j 1 0.13 $x $va
            gate $x $va 1 [expr {-$s}] [expr {$s * 1.3}]
            set xdrop [strip_x $x 0.13 -1]
            via via1 $xdrop [expr {$s * 1.4}] 0.2 0.2
            vwire metal2 $xdrop 0 [expr {$s * 1.55}]
            via via2 $xdrop 0 0.2 0.3
        }
        strip $x $va 0.13 1 [expr {$s * 0.8}]
        via via1 [strip_x $x 0.13 1] [expr {$s * 0.8}] 0.2 0.2
        if {$j >= 1 && $j <= 9} {
            strip $x $va 0.13 -1 [expr {$s * 3.6}]
        }
    }
    hwire metal1 [expr {$s * 1.4}] [expr {$xrows + $pitch - 0.45}] [expr {$xrows + 8 * $pitch + 0.13}] 0.3
    rect metal2 [expr {$xrows + $pitch - 0.355}] [expr {$s * 3.3}] \
        [expr {$xrows + 9 * $pitch - 0.155}] [expr {$s * 3.6}]

    # XMHOLD gate from the PHI_N track
    set xhold [expr {$xrows + 9 * $pitch}]
    gate $xhold $va 1 [expr {-$s}] [expr {$s * 1.3}]
    rect metal1 [expr {$xhold - 0.405}] [expr {$s * 1.25}] [expr {$xhold + 0.13}] [expr {$s * 1.96}]
    stack [expr {$xhold - 0.255}] [expr {$s * 1.4}] 1 3
    hwire metal3 [expr {$s * 1.4}] 1.9 [expr {$xhold - 0.105}]

    # Cascodes: dummy, XMCAS1..8, dummy
    for {set j 0} {$j <= 9} {incr j} {
        set x [expr {$xrows + $j * $pitch}]
        if {$j == 0 || $j == 9} {
            device nmos ${side}_dcas$j 1 0.13 $x $vb
            short $x $vb 1 0.13 $s
            # tied to VSS through the dummy below
            strip $x $vb 0.13 1 $va
        } else {
            device nmos ${side}_XMCAS$j 1 0.13 $x $vb
            gate $x $vb 1 [expr {-$s}] [expr {$s * 3.9}]
            strip $x $vb 0.13 -1 [expr {$s * 3.3}]
            strip $x $vb 0.13 1 [expr {$s * 6.2}]
            via via1 [strip_x $x 0.13 1] [expr {$s * 6.2}] 0.2 0.2
        }
    }
    set xvdd [expr {$xrows - 0.75}]
    hwire metal1 [expr {$s * 3.8}] [expr {$xvdd - 0.15}] [expr {$xrows + 8 * $pitch + 0.13}] 0.3
    stack $xvdd [expr {$s * 3.8}] 1 3
    hwire metal3 [expr {$s * 3.8}] 1.1 [expr {$xvdd + 0.15}]
    via via2 1.25 [expr {$s * 3.8}]

    # Main switch and the cross-coupled dummy switch, with a dummy at each end. Each strip
    # gets metal2 only under its own band, so that TOP and the inputs face each other in
    # metal2 as little as they can. The generator puts the drain on the left, and a negative
    # via coverage starts at the top end. Below 25 % the metal2 is under its minimum area.
    set cover 25
    if {$s > 0} {
        set own -$cover
        set other +$cover
    } else {
        set own +$cover
        set other -$cover
    }
    for {set j 0} {$j <= 17} {incr j} {
        set x [expr {$xrows + $j * $pitch}]
        if {$j == 0 || $j == 17} {
            device nmos ${side}_dsw$j 3 0.13 $x $vc
            short $x $vc 3 0.13 $s
            continue
        }
        if {$j <= 8} {
            device nmos ${side}_XMS$j 3 0.13 $x $vc viadrn $cover viasrc $own
            gate $x $vc 3 [expr {-$s}] [expr {$s * 6.3}]
            via via2 [strip_x $x 0.13 -1] $vc 0.2 0.3
            via via2 [strip_x $x 0.13 1] [expr {$vc + $s * $band}] 0.2 0.3
        } else {
            # drawn as the main finger's mirror, so that every TOP strip faces both inputs alike
            device nmos ${cross}[expr {$j - 8}] 3 0.13 $x $vc viadrn $other viasrc $cover
            via via2 [strip_x $x 0.13 -1] [expr {$vc - $s * $band}] 0.2 0.3
            via via2 [strip_x $x 0.13 1] $vc 0.2 0.3
        }
        gate $x $vc 3 $s [expr {$s * 10.5}]
    }
    set xfirst [expr {$xrows + $pitch - 0.13}]
    set xlast [expr {$xrows + 8 * $pitch + 0.13}]
    hwire metal1 [expr {$s * 6.2}] $xfirst [expr {$xlast + 0.27}] 0.3
    hwire metal1 [expr {$s * 10.6}] $xfirst $xlast 0.3
    # row 0 dummy joins VSS through the cascode dummy
    strip $xrows $vb 0.13 -1 $vc

    # VSS tie above the dummy switches, which also holds their gates
    set xend [expr {$xrows + 17 * $pitch}]
    rect metal1 [expr {$xrows + 9 * $pitch - 0.13}] [expr {$s * 10.5}] [expr {$xend + 0.4}] [expr {$s * 10.7}]
    rect metal1 [expr {$xrows + 10.2}] [expr {$s * 10.5}] [expr {$xend + 0.4}] [expr {$s * 11.3}]
    tap p [expr {$xrows + 10.2}] [expr {$s * 11.0}] [expr {$xend + 0.4}] [expr {$s * 11.3}]
    gate $xend $vc 3 $s [expr {$s * 10.5}]

    # TOP band between the own and the cross input bands, all three over the whole row
    set xband [expr {$xrows + $pitch - 0.4}]
    hwire metal3 $vc $xband $right $topwidth
    hwire metal3 [expr {$vc + $s * $band}] $xband [expr {$right - 0.5}] 0.5
    hwire metal3 [expr {$vc - $s * $band}] $xband [expr {$right - 0.5}] 0.5

    draw_boost $s $side
}

# Bootstrap devices and capacitor of one side
proc bsw::draw_boost {s side} {
    variable xrows
    set base [expr {$s * 12.0}]
    set places {
        XMCHG  pmos 2   1.3
        XMTOP  pmos 1   2.7
        XMLNKP pmos 0.5 4.1
        XMBOT  nmos 1   6.3
        XMIN   nmos 4   7.7
        XMLNKN nmos 1   9.1
    }
    foreach {name type w offset} $places {
        set x [expr {$xrows + $offset}]
        set y($name) [expr {$base + $s * $w / 2.0}]
        set xx($name) $x
        set ww($name) $w
        device $type ${side}_$name $w 0.13 $x $y($name)
    }

    # GATE from the switch rail below
    foreach name {XMCHG XMLNKP XMIN} {
        gate $xx($name) $y($name) $ww($name) [expr {-$s}] [expr {$s * 10.6}]
    }
    strip $xx(XMTOP) $y(XMTOP) 0.13 -1 [expr {$s * 10.45}]
    via via1 [strip_x $xx(XMTOP) 0.13 -1] [expr {$s * 10.6}] 0.2 0.2

    # BOOST to the tie of its own well
    foreach {name sd} {XMCHG -1 XMTOP 1 XMLNKP 1} {
        strip $xx($name) $y($name) 0.13 $sd [expr {$s * 14.9}]
        via via1 [strip_x $xx($name) 0.13 $sd] [expr {$s * 14.9}] 0.2 0.2
    }
    rect nwell [expr {$xrows + 0.3}] [expr {$s * 11.45}] [expr {$xrows + 5.1}] [expr {$s * 15.35}]
    tap n [expr {$xrows + 0.8}] [expr {$s * 14.75}] [expr {$xrows + 4.6}] [expr {$s * 15.05}]

    # VDD to the charge device
    strip $xx(XMCHG) $y(XMCHG) 0.13 1 [expr {$s * 15.15}]
    via via2 [strip_x $xx(XMCHG) 0.13 1] [expr {$s * 15.0}] 0.2 0.3
    hwire metal3 [expr {$s * 15.0}] 1.1 [expr {[strip_x $xx(XMCHG) 0.13 1] + 0.1}]
    via via2 1.25 [expr {$s * 15.0}]

    # LINK: XMTOP gate, XMLNKP and XMLNKN
    set xlink [strip_x $xx(XMLNKP) 0.13 -1]
    rect metal1 [expr {$xx(XMTOP) - 0.3}] [expr {$s * 13.14}] [expr {$xx(XMTOP) + 0.3}] [expr {$s * 13.75}]
    hwire metal1 [expr {$s * 13.6}] [expr {$xx(XMTOP) - 0.08}] [expr {$xlink + 0.15}] 0.3
    strip $xx(XMLNKP) $y(XMLNKP) 0.13 -1 [expr {$s * 13.6}]
    via via1 $xlink [expr {$s * 13.6}] 0.2 0.2
    via via2 $xlink [expr {$s * 12.77}] 0.2 0.3
    set xlinkn [strip_x $xx(XMLNKN) 0.13 1]
    via via2 $xlinkn [expr {$s * 12.77}] 0.2 0.3
    hwire metal3 [expr {$s * 12.77}] [expr {$xlink - 0.1}] [expr {$xlinkn + 0.1}]

    # BOTTOM: XMBOT, XMIN and XMLNKN
    rect metal2 [strip_x $xx(XMBOT) 0.13 1] [expr {$base + $s * 0.03}] \
        [strip_x $xx(XMIN) 0.13 -1] [expr {$base + $s * 0.97}]
    set xbot [strip_x $xx(XMIN) 0.13 -1]
    set xbotn [strip_x $xx(XMLNKN) 0.13 -1]
    via via2 $xbot [expr {$s * 12.2}] 0.2 0.3
    via via2 $xbotn [expr {$s * 12.2}] 0.2 0.3
    hwire metal3 [expr {$s * 12.2}] [expr {$xbot - 0.1}] [expr {$xbotn + 0.1}]

    # input to XMIN through the main switch finger below
    strip $xx(XMIN) $y(XMIN) 0.13 1 [expr {$s * 9.5}]

    # XMBOT source to VSS
    set xvss [strip_x $xx(XMBOT) 0.13 -1]
    strip $xx(XMBOT) $y(XMBOT) 0.13 -1 [expr {$s * 14.45}]
    via via2 $xvss [expr {$s * 14.3}] 0.2 0.3
    hwire metal3 [expr {$s * 14.3}] 0.3 [expr {$xrows + 10.75}]
    via via2 0.45 [expr {$s * 14.3}]
    # and on to the tie above the dummy switches
    via via2 [expr {$xrows + 10.6}] [expr {$s * 14.3}]
    vwire metal2 [expr {$xrows + 10.6}] [expr {$s * 10.75}] [expr {$s * 14.45}]
    via via1 [expr {$xrows + 10.6}] [expr {$s * 10.9}] 0.2 0.2

    # OFF_LATE and ON gates
    gate $xx(XMBOT) $y(XMBOT) 1 [expr {-$s}] [expr {$s * 11.05}]
    stack $xx(XMBOT) [expr {$s * 11.2}] 1 3
    rect metal1 [expr {$xx(XMLNKN) - 0.3}] [expr {$s * 13.14}] [expr {$xx(XMLNKN) + 0.3}] [expr {$s * 13.75}]
    stack $xx(XMLNKN) [expr {$s * 13.6}] 1 3

    # Bootstrap capacitor, bottom plate BOTTOM and top plate BOOST
    set yc [expr {$s * 27.4}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim ${side}_XCB w 20 l 20
    select cell ${side}_XCB
    set area [box values]
    set cx [expr {([lindex $area 0] + [lindex $area 2]) / 2.0}]
    set cy [expr {([lindex $area 1] + [lindex $area 3]) / 2.0}]
    move [format %.3fum [expr {$xrows + 8.8 - $cx}]] [format %.3fum [expr {$yc - $cy}]]
    select clear

    strip $xx(XMIN) $y(XMIN) 0.13 -1 [expr {$s * 16.4}]
    stack $xbot [expr {$s * 16.4}] 2 5
    rect metal5 [expr {$xbot - 0.25}] [expr {$s * 16.2}] [expr {$xbot + 0.25}] [expr {$s * 17.0}]

    set xboost [strip_x $xx(XMLNKP) 0.13 1]
    strip $xx(XMLNKP) $y(XMLNKP) 0.13 1 [expr {$s * 16.4}]
    stack $xboost [expr {$s * 16.4}] 2 5
    rect metal5 [expr {$xboost - 0.4}] [expr {$s * 15.5}] [expr {$xboost + 0.4}] [expr {$s * 16.55}]
    via via5 $xboost [expr {$s * 15.85}] 0.62 0.62
    rect metal6 [expr {$xboost - 0.9}] [expr {$s * 15.0}] [expr {$xboost + 0.9}] [expr {$s * 18.5}]
}

proc draw_bsw {} {
    load bsw
    edit
    set right $bsw::right

    bsw::draw_select
    bsw::draw_inverters
    bsw::draw_side 1
    bsw::draw_side -1

    # Supply trunks on the left edge, input trunks on the right
    bsw::rect metal2 0.2 -40.6 0.7 40.6
    bsw::rect metal2 1.0 -40.6 1.5 40.6
    set vinp [expr {$right - 2.1}]
    set vinn [expr {$right - 0.9}]
    set bottom [expr {-$bsw::yswitch - $bsw::band - 0.5}]
    bsw::vwire metal2 $vinp $bottom 43.0 0.8
    bsw::vwire metal2 $vinn $bottom 43.0 0.8
    foreach s {1 -1} {
        bsw::hwire metal3 [expr {$s * 39.0}] 0 $right 0.8
        bsw::hwire metal3 [expr {$s * 40.2}] 0 $right 0.8
        bsw::via via2 0.45 [expr {$s * 39.0}]
        bsw::via via2 1.25 [expr {$s * 40.2}]
    }
    bsw::hwire metal3 41.4 0 $right 0.8
    bsw::hwire metal3 42.6 0 $right 0.8
    set own [expr {$bsw::yswitch + $bsw::band}]
    set cross [expr {$bsw::yswitch - $bsw::band}]
    foreach y [list 41.4 $own [expr {-$cross}]] {
        bsw::via via2 $vinp $y 0.6 0.3
    }
    foreach y [list 42.6 $cross [expr {-$own}]] {
        bsw::via via2 $vinn $y 0.6 0.3
    }

    # Ports
    set ::bsw_pins [dict create]
    set half [expr {$bsw::topwidth / 2.0}]
    foreach {name layer x1 y1 x2 y2} [list \
        VINP metal3 0 41.0 $right 41.8 \
        VINN metal3 0 42.2 $right 43.0 \
        TOPP metal3 [expr {$right - 0.5}] [expr {$bsw::yswitch - $half}] $right [expr {$bsw::yswitch + $half}] \
        TOPN metal3 [expr {$right - 0.5}] [expr {-$bsw::yswitch - $half}] $right [expr {-$bsw::yswitch + $half}] \
        CLKS metal3 0 -0.15 0.3 0.15 \
        PHI metal3 0 2.55 0.3 2.85 \
        VSS metal3 0 38.6 0.3 39.4 \
        VDD metal3 0 39.8 0.3 40.6] {
        bsw::rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
        dict set ::bsw_pins $name [list layer $layer box [list $x1 $y1 $x2 $y2]]
    }
    # rails repeated at the bottom edge
    dict set ::bsw_pins VSS_bottom [list layer metal3 box [list 0 -39.4 $right -38.6]]
    dict set ::bsw_pins VDD_bottom [list layer metal3 box [list 0 -40.6 $right -39.8]]
    select clear
}
