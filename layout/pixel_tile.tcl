# ---------------------------------------------------------------------------
# pixel_tile.tcl    two columns of four abutted pixels
# ---------------------------------------------------------------------------
# Reads the pixel that pixel.tcl saved in build/layout. The pixels abut with
# no wiring of their own. The tile adds the vdd and vss straps that join its
# two columns, and labels every port in the top cell.

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
cd $build
file delete pixel_tile.mag

drc off
snap internal
source [file join $root layout pixel_tracks.tcl]
set columns 2
set rows 4

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

load pixel
load pixel_tile -silent
snap internal

# ---------------------------------------------------------------------------
# Pixels
# ---------------------------------------------------------------------------

for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        box values 0 0 0 0
        getcell pixel child 0 0 parent [internal [expr {$c * $pitch}]] [internal [expr {$r * $pitch}]]
        identify xpixel_col${c}_row${r}
    }
}

# ---------------------------------------------------------------------------
# Supply straps below row 0
# ---------------------------------------------------------------------------
# Each column's vdd and vss lines drop below the tile onto a metal 3 strap,
# so that the two columns share one vdd and one vss.

set right [expr {$columns * $pitch}]
set vdd_strap -1.6
set vss_strap -0.8
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch + [lindex $column(vdd) 0]}]
    rect metal2 [expr {$x - 0.3}] [expr {$vdd_strap - 0.25}] [expr {$x + 0.3}] 0.0
    box values [internal [expr {$x - 0.14}]] [internal [expr {$vdd_strap - 0.14}]] \
        [internal [expr {$x + 0.14}]] [internal [expr {$vdd_strap + 0.14}]]
    paint via2
    set x [expr {$c * $pitch + [lindex $column(vss) 0]}]
    rect metal2 [expr {$x - 0.3}] [expr {$vss_strap - 0.25}] [expr {$x + 0.3}] 0.0
    box values [internal [expr {$x - 0.14}]] [internal [expr {$vss_strap - 0.14}]] \
        [internal [expr {$x + 0.14}]] [internal [expr {$vss_strap + 0.14}]]
    paint via2
}
set first [expr {[lindex $column(vdd) 0] - 0.3}]
set last  [expr {($columns - 1) * $pitch + [lindex $column(vdd) 0] + 0.3}]
rect metal3 $first [expr {$vdd_strap - 0.25}] $last [expr {$vdd_strap + 0.25}]
set first [expr {[lindex $column(vss) 0] - 0.3}]
set last  [expr {($columns - 1) * $pitch + [lindex $column(vss) 0] + 0.3}]
rect metal3 $first [expr {$vss_strap - 0.25}] $last [expr {$vss_strap + 0.25}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# Column lines are labelled at the top of the tile, row lines at its left
# edge, each on a short copy of the track in the top cell.

set top [expr {$rows * $pitch}]
for {set c 0} {$c < $columns} {incr c} {
    foreach name {monl col vcas data data_b} {
        lassign $column($name) x width
        set x [expr {$c * $pitch + $x}]
        set half [expr {$width / 2.0}]
        port_label ${name}$c metal2 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] $top
    }
}
foreach name {vdd vss} {
    lassign $column($name) x width
    set half [expr {$width / 2.0}]
    port_label $name metal2 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] $top
}
for {set r 0} {$r < $rows} {incr r} {
    foreach name [array names row] {
        set y [expr {$r * $pitch + $row($name)}]
        port_label ${name}$r metal3 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    }
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch}]
        set y [expr {$r * $pitch}]
        port_label led_col${c}_row$r metal5 [expr {$x + $pad(x1)}] [expr {$y + $pad(y1)}] \
            [expr {$x + $pad(x2)}] [expr {$y + $pad(y2)}]
    }
}

select top cell
save pixel_tile
gds write pixel_tile.gds
quit -noprompt
