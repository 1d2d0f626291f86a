# Sampling core: the clock gate in the middle, channel B's switches on its right and
# channel A's, mirrored, on its left. Writes sampler.gds into the current folder.

set here [file dirname [file normalize [info script]]]
source [file join $here clkgate.tcl]
source [file join $here bsw.tcl]

namespace eval sampler {
    variable gap 3.0
}

# Wires, vias and ports as the clock gate draws them
foreach name {rect via label_port} {
    interp alias {} sampler::$name {} clkgate::$name
}

# Port shape of channel B (side 1) or A (side -1) in the top cell's frame
proc sampler::bsw_box {name side} {
    variable origin
    lassign [dict get $::bsw_pins $name box] x1 y1 x2 y2
    return [list [expr {$side * ($origin + $x1)}] $y1 [expr {$side * ($origin + $x2)}] $y2]
}

proc sampler::gate_box {name} {
    variable lift
    lassign [dict get $::clkgate_pins $name] layer x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $lift}] $x2 [expr {$y2 + $lift}]]
}

proc draw_sampler {} {
    draw_clkgate
    draw_bsw

    namespace eval sampler {
        variable origin
        variable lift
        lassign [dict get $::clkgate_pins size] width height
        set half [expr {$width / 2}]
        set origin [expr {round(($half + $gap) / 0.005) * 0.005}]

        # The clock gate's CLKS wire lines up with the switches' CLKS ports
        lassign [dict get $::bsw_pins CLKS box] - clks_y1 - clks_y2
        lassign [dict get $::clkgate_pins CLKS] - - wire_y1 - wire_y2
        set lift [expr {round((($clks_y1 + $clks_y2) - ($wire_y1 + $wire_y2)) / 0.01) * 0.005}]

        cellname create sampler
        load sampler
        box 0um ${lift}um 0um ${lift}um
        getcell clkgate child 0 0 parent 0um ${lift}um
        identify XGATE
        box ${origin}um 0um ${origin}um 0um
        getcell bsw child 0 0 parent ${origin}um 0um
        identify XBSWB
        box -${origin}um 0um -${origin}um 0um
        getcell bsw h child 0 0 parent -${origin}um 0um
        identify XBSWA

        foreach side {1 -1} {
            set edge [expr {$side * $half}]
            set inner [expr {$side * $origin}]

            # CLKS across the gap, one equal branch each side
            lassign [bsw_box CLKS $side] - y1 - y2
            rect metal3 $edge $y1 $inner $y2

            # Select from the clock gate's track to the switch's PHI port
            set phi [expr {$side > 0 ? "PHI_B" : "PHI_A"}]
            lassign [gate_box $phi] - gy1 - gy2
            lassign [bsw_box PHI $side] - py1 - py2
            set xj [expr {$side * ($half + $gap / 2)}]
            set gy [expr {($gy1 + $gy2) / 2}]
            set py [expr {($py1 + $py2) / 2}]
            rect metal2 $edge $gy1 [expr {$xj + $side * 0.15}] $gy2
            rect metal2 [expr {$xj - 0.15}] [expr {min($gy, $py) - 0.15}] [expr {$xj + 0.15}] [expr {max($gy, $py) + 0.15}]
            via via2 $xj $py
            rect metal3 [expr {$xj - $side * 0.15}] $py1 $inner $py2
            label_port $phi metal3 [expr {$xj - $side * 0.15}] $py1 [expr {$xj + $side * 0.15}] $py2

            # Supplies: clock gate rails to the switches' rails
            set xs [expr {$side * ($half - 2)}]
            lassign [gate_box VSS] - vy1 - vy2
            lassign [bsw_box VSS_bottom 1] - ry1 - ry2
            set vy [expr {($vy1 + $vy2) / 2}]
            via via1 $xs $vy
            via via2 $xs $vy
            rect metal2 [expr {$xs - 0.2}] [expr {$vy - 0.2}] [expr {$xs + 0.2}] [expr {$vy + 0.2}]
            rect metal3 [expr {$xs - 0.4}] [expr {$ry1}] [expr {$xs + 0.4}] [expr {$vy + 0.2}]
            lassign [gate_box VDD] - vy1 - vy2
            lassign [bsw_box VDD 1] - ry1 - ry2
            set vy [expr {($vy1 + $vy2) / 2}]
            set ry [expr {($ry1 + $ry2) / 2}]
            via via1 $xs $vy
            via via2 $xs $vy
            via via3 $xs $vy
            rect metal2 [expr {$xs - 0.2}] [expr {$vy - 0.2}] [expr {$xs + 0.2}] [expr {$vy + 0.2}]
            rect metal3 [expr {$xs - 0.2}] [expr {$vy - 0.2}] [expr {$xs + 0.2}] [expr {$vy + 0.2}]
            rect metal4 [expr {$xs - 0.4}] [expr {$vy - 0.2}] [expr {$xs + 0.4}] [expr {$ry1 + 0.7}]
            via via3 $xs $ry

            # Output ports of each channel
            set channel [expr {$side > 0 ? "B" : "A"}]
            foreach pin {TOPP TOPN} port [list TOP${channel}_P TOP${channel}_N] {
                label_port $port metal3 {*}[bsw_box $pin $side]
            }
        }

        # Input and supply straps across the clock gate, joining both channels
        foreach name {VINP VINN VDD VSS VDD_bottom VSS_bottom} {
            lassign [bsw_box $name 1] - y1 - y2
            rect metal3 -$origin $y1 $origin $y2
        }
        foreach name {VINP VINN VDD VSS} {
            lassign [bsw_box $name 1] - y1 - y2
            label_port $name metal3 -1 $y1 1 $y2
        }

        # Clock inputs and the probed CLKS net
        foreach name {CLK RST_N} {
            label_port $name metal3 {*}[gate_box $name]
        }
        if {![info exists ::clks_split] || !$::clks_split} {
            lassign [bsw_box CLKS 1] - y1 - y2
            label_port CLKS metal3 -0.3 $y1 0.3 $y2
        }
        select clear
    }
}

draw_sampler
load sampler
gds write sampler.gds
quit -noprompt
