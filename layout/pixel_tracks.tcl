# ---------------------------------------------------------------------------
# pixel_tracks.tcl    pixel pitch, line tracks and drawing helpers
# ---------------------------------------------------------------------------
# Sourced by pixel.tcl, pixel_tile.tcl, bias.tcl and current_dac.tcl, so
# that the tile's labels and the edge blocks' lines always land on the
# pixel's own tracks. Positions in um from the pixel's lower left
# corner, column lines on metal 2 and row lines on metal 3.

set pitch 25.0

# x and width of each column line
array set column {
    monl   {3.6    0.4}
    col    {6.905  0.4}
    vcas   {9.65   0.4}
    vdd    {15.3   0.6}
    data   {17.105 0.4}
    vss    {20.2   0.6}
    data_b {23.295 0.4}
}

# y of each row line; mon_sel_b lies lowest, furthest from the held gate
array set row {
    prog_gate_b 10.2
    prog_dummy  9.3
    prog_col_b  8.4
    write       7.5
    mon_sel_b   6.6
}

# LED pad on metal 5, lower left, beside the storage capacitor
array set pad {
    x1 1.8
    y1 1.6
    x2 10.2
    y2 10.0
}

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# via1 with metal 1 and metal 2 pads, long in y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    square via2 $x $y 0.28
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.72}] [expr {$y - 0.72}] [expr {$x + 0.72}] [expr {$y + 0.72}]
    square via4 $x $y 1.18
}

# local interconnect to metal 1
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    square mcon $x $y 0.17
}

# tap strip with contacts and local interconnect along its length, and
# metal 1 on request
proc tap_strip {diffusion contact x1 y1 x2 y2 {metal 1}} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.17}] [expr {$y - 0.085}] [expr {$x2 - 0.17}] [expr {$y + 0.085}]
        rect locali   [expr {$x1 + 0.09}] [expr {$y - 0.085}] [expr {$x2 - 0.09}] [expr {$y + 0.085}]
        if {$metal} {
            rect mcon   [expr {$x1 + 0.26}] [expr {$y - 0.085}] [expr {$x2 - 0.26}] [expr {$y + 0.085}]
            rect metal1 [expr {$x1 + 0.2}]  [expr {$y - 0.145}] [expr {$x2 - 0.2}]  [expr {$y + 0.145}]
        }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.17}] [expr {$x + 0.085}] [expr {$y2 - 0.17}]
        rect locali   [expr {$x - 0.085}] [expr {$y1 + 0.09}] [expr {$x + 0.085}] [expr {$y2 - 0.09}]
        if {$metal} {
            rect mcon   [expr {$x - 0.085}] [expr {$y1 + 0.26}] [expr {$x + 0.085}] [expr {$y2 - 0.26}]
            rect metal1 [expr {$x - 0.145}] [expr {$y1 + 0.2}]  [expr {$x + 0.145}] [expr {$y2 - 0.2}]
        }
    }
}
