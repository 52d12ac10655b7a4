# ---------------------------------------------------------------------------
# pixel_tracks.tcl    pixel pitch, line tracks and drawing helpers
# ---------------------------------------------------------------------------
# Sourced by pixel.tcl and pixel_tile.tcl, so that the tile's labels always
# land on the pixel's own tracks. Positions in um from the pixel's lower left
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
