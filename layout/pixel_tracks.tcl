# ---------------------------------------------------------------------------
# pixel_tracks.tcl    pixel pitch, line tracks and drawing helpers
# ---------------------------------------------------------------------------
# Sourced by pixel.tcl and pixel_tile.tcl, so that the tile's labels always
# land on the pixel's own tracks. Positions in um from the pixel's lower left
# corner, column lines on metal 2 and row lines on metal 3.

set pitch     25.0
set row_chain 14.6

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

# y of each row line
array set row {
    prog_gate_b 6.6
    prog_dummy  7.5
    prog_col_b  8.4
    write       9.3
    mon_sel_b   10.2
}

# led port on metal 1
set led_x 6.4
set led_y [expr {$row_chain - 0.15}]

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}
