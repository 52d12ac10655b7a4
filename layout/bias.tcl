# ---------------------------------------------------------------------------
# bias.tcl    Magic layout of the column bias
# ---------------------------------------------------------------------------
# Coordinates are in um from the cell's lower left corner. The cell is one
# column pitch wide, and its lines to the DAC above and to the pads below
# run on metal 2 at the x of pixel_tracks.tcl and edge_tracks.tcl.

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
file delete {*}[glob -nocomplain bias*.mag]

drc off
snap internal
source [file join $root layout pixel_tracks.tcl]
source [file join $root layout edge_tracks.tcl]
source [file join $root layout sink_array.tcl]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc clear {layers x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    foreach layer $layers {
        erase $layer
    }
}

# via1 with pads long in x, for metal 1 lines in tight rows
proc via1_flat {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    square via1 $x $y 0.26
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via3 $x $y 0.32
}

# metal 1 to metal 3
proc stack12 {x y} {
    via1 $x $y
    via2 $x $y
}

# contact across the end of a horizontal strip, centred at x, y
proc end_contact {type x y height} {
    set half [expr {$height / 2.0}]
    rect $type  [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect locali [expr {$x - 0.085}] [expr {$y - $half - 0.08}] [expr {$x + 0.085}] [expr {$y + $half + 0.08}]
    rect viali  [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - $half - 0.06}] [expr {$x + 0.115}] [expr {$y + $half + 0.06}]
}

# poly contact along a sheet's edge, from x1 to x2 at y
proc poly_contact {x1 x2 y} {
    rect polycont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali  $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

proc place {instance cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]
    identify $instance
}

proc track_x {name} {
    if {[info exists ::column($name)]} {
        return [lindex $::column($name) 0]
    }
    return [lindex $::edge($name) 0]
}

proc track_width {name} {
    if {[info exists ::column($name)]} {
        return [lindex $::column($name) 1]
    }
    return [lindex $::edge($name) 1]
}

# ---------------------------------------------------------------------------
# Device cells from the kit's generators
# ---------------------------------------------------------------------------
# Gate contacts on top only. The generators' own wells are erased, since the
# wells are drawn in the top cell, where an n-well over a child's p-well
# gives CIF errors in GDS.

proc device {name type parameters {wells {}}} {
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]
    sky130::sky130_fd_pr__${type}_draw $parameters
    select top cell
    foreach layer $wells {
        erase $layer
    }
    save $name
}

set transistor {guard 0 topc 1 botc 0}
device bias_cascode  nfet_g5v0d10v5 [dict merge $transistor {w 1.2 l 1.2 nf 8}] pwell
device bias_tail     nfet_g5v0d10v5 [dict merge $transistor {w 2 l 4 nf 2}] pwell
device bias_startup  nfet_g5v0d10v5 [dict merge $transistor {w 1.5 l 1.5 nf 1}] pwell
device bias_vcas     pfet_g5v0d10v5 [dict merge $transistor {w 0.9 l 12 nf 1}] nwell
device bias_resistor res_high_po_0p35 {l 10 guard 0}

load bias_drawn -silent
snap internal

# own metal 2 lines between the other blocks' tracks
array set lane {
    pref     14.4
    prefsink 21.6
    diode    17.9
}

set vdd_x   [track_x vdd]
set vss_x   [track_x vss]
set ncasc_x [track_x ncasc]
set nbias_x [track_x nbias]
set ntail_x [track_x ntail]
set vcas_x  [track_x vcas]
set iref_x  [track_x iref]

# ---------------------------------------------------------------------------
# PMOS mirror row and vcas diode, y 0.7 to 25.0
# ---------------------------------------------------------------------------
# Nine strips of W 2 along x, L 20 across one poly sheet: the mirror units
# between a dummy at each end, sources on the west, drains on the east.
# Each drain runs back over its own channel on metal 1 to its net's track.
# The dummies share the sheet, so their sources and drains go to pref as
# well, which makes them shorted devices that LVS drops.

set strip_x1     1.75
set strip_x2     [expr {$strip_x1 + 20.58}]
set strip_pitch  2.3
set strip_y      3.25
set strip_nets   {dummy ntail ncasc ntail pref ntail ncasc ntail dummy}
set source_bar   1.35

array set pickup [list ntail $ntail_x ncasc $ncasc_x pref $lane(pref)]

for {set i 0} {$i < 9} {incr i} {
    set y1 [expr {$strip_y + $i * $strip_pitch}]
    set y  [expr {$y1 + 1.0}]
    rect mvpdiff $strip_x1 $y1 $strip_x2 [expr {$y1 + 2.0}]
    end_contact mvpdiffc [expr {$strip_x1 + 0.145}] $y 1.88
    end_contact mvpdiffc [expr {$strip_x2 - 0.145}] $y 1.88
    set net [lindex $strip_nets $i]
    if {$net eq "dummy"} {
        rect metal1 [expr {$strip_x1 + 0.03}] [expr {$y - 0.15}] [expr {$strip_x2 - 0.03}] [expr {$y + 0.15}]
        via1_flat $lane(pref) $y
    } else {
        set x $pickup($net)
        rect metal1 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$strip_x2 - 0.03}] [expr {$y + 0.15}]
        via1_flat $x $y
        rect metal1 $source_bar [expr {$y - 0.15}] [expr {$strip_x1 + 0.26}] [expr {$y + 0.15}]
    }
    set strip_y_of($i) $y
}
set strip_top [expr {$strip_y + 8 * $strip_pitch + 2.0}]
rect poly [expr {$strip_x1 + 0.29}] [expr {$strip_y - 0.13}] [expr {$strip_x2 - 0.29}] [expr {$strip_top + 0.485}]
set gate_y [expr {$strip_top + 0.32}]
poly_contact [expr {$strip_x1 + 0.79}] [expr {$strip_x2 - 0.79}] $gate_y
via1_flat $lane(pref) $gate_y

# vcas diode below the row, source on the west
place XM9 bias_vcas 8.5 1.7
rect metal1 $source_bar 1.07 2.47 1.37
rect metal1 14.45 1.9 14.76 2.405
via1_flat $vcas_x 2.29

# n-taps below and above the row, and the sources' vdd bar west of it
tap_strip mvnsd mvnsc 1.71 2.6 22.33 2.94
tap_strip mvnsd mvnsc 1.71 [expr {$strip_top + 0.65}] 22.33 [expr {$strip_top + 0.99}]
set pmos_well_top [expr {$strip_top + 1.32}]
rect metal1 $source_bar 1.07 [expr {$source_bar + 0.29}] [expr {$strip_top + 0.965}]
rect metal1 $source_bar 2.625 2.0 2.915
rect metal1 $source_bar [expr {$strip_top + 0.675}] 2.0 [expr {$strip_top + 0.965}]
via1_flat $vdd_x 2.77
via1_flat $vdd_x [expr {$strip_top + 0.82}]
rect nwell 1.38 0.7 22.66 $pmos_well_top

# ---------------------------------------------------------------------------
# PMOS reference sink M3A, M3B and ncasc diode M6, y 25.4 to 32.2
# ---------------------------------------------------------------------------
# Seven strips of W 0.42 along x, L 20. The six of M3A (upper three) and
# M3B share the nbias sheet and meet at prefmid on the west. M6 has a sheet
# of its own below them.

set sink_x1  1.75
set sink_x2  [expr {$sink_x1 + 20.58}]
set sink_tap 25.4
set m6_y     26.35
set m3_y     27.25
set m3_pitch 0.72

tap_strip mvpsd mvpsc $sink_x1 $sink_tap $sink_x2 [expr {$sink_tap + 0.34}]
via1_flat $vss_x [expr {$sink_tap + 0.17}]

proc sink_strip {y} {
    global sink_x1 sink_x2
    rect mvndiff $sink_x1 $y $sink_x2 [expr {$y + 0.42}]
    end_contact mvndiffc [expr {$sink_x1 + 0.145}] [expr {$y + 0.21}] 0.17
    end_contact mvndiffc [expr {$sink_x2 - 0.145}] [expr {$y + 0.21}] 0.17
}

# M6: source down to the tap, drain round to its own gate contact
sink_strip $m6_y
rect poly [expr {$sink_x1 + 0.29}] [expr {$m6_y - 0.44}] [expr {$sink_x2 - 0.29}] [expr {$m6_y + 0.55}]
set m6_gate [expr {$m6_y - 0.275}]
poly_contact [expr {$sink_x1 + 0.79}] [expr {$sink_x2 - 0.79}] $m6_gate
rect metal1 [expr {$sink_x1 + 0.03}] [expr {$sink_tap + 0.1}] [expr {$sink_x1 + 0.26}] [expr {$m6_y + 0.355}]
rect metal1 [expr {$sink_x2 - 0.26}] [expr {$m6_gate - 0.115}] [expr {$sink_x2 - 0.03}] [expr {$m6_y + 0.355}]
rect metal1 [expr {$sink_x2 - 0.8}] [expr {$m6_gate - 0.115}] [expr {$sink_x2 - 0.03}] [expr {$m6_gate + 0.115}]
via1_flat $ncasc_x $m6_gate

# M3B (strips 0 to 2) and M3A (strips 3 to 5)
for {set j 0} {$j < 6} {incr j} {
    sink_strip [expr {$m3_y + $j * $m3_pitch}]
}
set m3_top [expr {$m3_y + 5 * $m3_pitch + 0.42}]
rect poly [expr {$sink_x1 + 0.29}] [expr {$m3_y - 0.13}] [expr {$sink_x2 - 0.29}] [expr {$m3_top + 0.44}]
set m3_gate [expr {$m3_top + 0.275}]
poly_contact [expr {$sink_x1 + 0.79}] [expr {$sink_x2 - 0.79}] $m3_gate
via1_flat $nbias_x $m3_gate

set centre0 [expr {$m3_y + 0.21}]
set centre2 [expr {$m3_y + 2 * $m3_pitch + 0.21}]
set centre3 [expr {$m3_y + 3 * $m3_pitch + 0.21}]
set centre5 [expr {$m3_y + 5 * $m3_pitch + 0.21}]
rect metal1 [expr {$sink_x1 + 0.03}] [expr {$centre0 - 0.145}] [expr {$sink_x1 + 0.26}] [expr {$centre5 + 0.145}]
rect metal1 [expr {$sink_x2 - 0.26}] [expr {$centre0 - 0.145}] [expr {$sink_x2 - 0.03}] [expr {$centre2 + 0.145}]
rect metal1 [expr {$sink_x2 - 0.26}] [expr {$centre3 - 0.145}] [expr {$sink_x2 - 0.03}] [expr {$centre5 + 0.145}]

# M3B sources over their lowest channel to vss, M3A drains to prefsink
rect metal1 [expr {$vss_x - 0.19}] [expr {$centre0 - 0.15}] [expr {$sink_x2 - 0.03}] [expr {$centre0 + 0.15}]
via1_flat $vss_x $centre0
rect metal1 [expr {$lane(prefsink) - 0.19}] [expr {$centre3 - 0.15}] [expr {$sink_x2 - 0.03}] [expr {$centre3 + 0.15}]
via1_flat $lane(prefsink) $centre3

set sink_tap_y [expr {$m3_top + 0.61}]
tap_strip mvpsd mvpsc $sink_x1 $sink_tap_y $sink_x2 [expr {$sink_tap_y + 0.34}]
via1_flat $vss_x [expr {$sink_tap_y + 0.17}]

# ---------------------------------------------------------------------------
# ncasc decoupling, y 32.4 to 80.6
# ---------------------------------------------------------------------------
# Two stacks on one footprint each: cap_mim_m3_1 (top plate ncasc, bottom
# plate vss on metal 3) under cap_mim_m3_2 (bottom plate ncasc on metal 4,
# top plate vss on metal 5). Each lower capacitor takes its top plate
# through a via3 strip along its outer edge, which the upper one's via4
# field leaves clear. The plates of both stacks are one shape on each
# metal. Both plates reach the tracks through islands in the 4 um between
# the stacks, each 1.4 um from the capacitors (capm.11 and cap2m.11).

set cap_x1   1.5
set cap_x2   23.5
set cap_size 22.0
set cap_low  32.5
set cap_high 58.5
set cap_top  [expr {$cap_high + $cap_size}]
set island_y [expr {$cap_low + $cap_size + 1.4}]

rect metal3 [expr {$cap_x1 - 0.14}] [expr {$cap_low - 0.14}] [expr {$cap_x2 + 0.14}] [expr {$cap_top + 0.14}]
rect metal4 [expr {$cap_x1 - 0.14}] [expr {$cap_low - 0.14}] [expr {$cap_x2 + 0.14}] [expr {$cap_top + 0.14}]
rect metal5 $cap_x1 $cap_low $cap_x2 $cap_top

foreach y [list $cap_low $cap_high] {
    rect mimcap  $cap_x1 $y $cap_x2 [expr {$y + $cap_size}]
    rect mimcap2 $cap_x1 $y $cap_x2 [expr {$y + $cap_size}]
}
set inner_x1 [expr {$cap_x1 + 0.2}]
set inner_x2 [expr {$cap_x2 - 0.2}]
rect mimcc  $inner_x1 [expr {$cap_low + 0.2}] $inner_x2 [expr {$cap_low + 1.2}]
rect mim2cc $inner_x1 [expr {$cap_low + 1.8}] $inner_x2 [expr {$cap_low + $cap_size - 0.2}]
rect mimcc  $inner_x1 [expr {$cap_top - 1.2}] $inner_x2 [expr {$cap_top - 0.2}]
rect mim2cc $inner_x1 [expr {$cap_high + 0.2}] $inner_x2 [expr {$cap_top - 1.8}]

# ncasc: metal 3 island under the metal 4 plate
set island_x [expr {$ncasc_x - 0.25}]
clear metal3 [expr {$island_x - 0.4}] [expr {$island_y - 0.4}] [expr {$island_x + 1.4}] [expr {$island_y + 0.9}]
rect metal3 $island_x $island_y [expr {$island_x + 1.0}] [expr {$island_y + 0.5}]
via2 $ncasc_x [expr {$island_y + 0.25}]
via3 [expr {$ncasc_x + 0.45}] [expr {$island_y + 0.25}]

# vss: metal 4 island joining the metal 3 and metal 5 plates
set vss_island_y [expr {$island_y + 0.6}]
clear metal4 [expr {$vss_x - 1.0}] [expr {$island_y - 0.4}] [expr {$vss_x + 1.0}] [expr {$island_y + 1.6}]
via2 $vss_x [expr {$island_y + 0.1}]
via3 $vss_x $vss_island_y
via4 $vss_x $vss_island_y

# ---------------------------------------------------------------------------
# Cascodes in isolated p-wells, y 81.0 to 110.2
# ---------------------------------------------------------------------------
# One deep n-well holds three p-well holes, M10 (4 rows of 8 fingers), M12
# (1 row) and M1 (4 rows), with 0.85 um of n-well between holes. Each row's
# gates join on metal 1 above it and take ncasc straight from its track,
# which falls on a gate centre. Sources reach the p-tap below each row on
# local interconnect, and drains a metal 1 bar over that tap, which meets
# its own track. The taps of a hole and the ring round it are one net, the
# source and body.

set row_x        11.565
set row_pitch    2.55
set finger_pitch 1.49
set well_y1      81.0
set deep_y1      [expr {$well_y1 + 0.4}]

# half widths from row_x: p-tap ring, hole, deep n-well, n-well ring
set ring_half 6.765
set hole_half [expr {$ring_half + 0.13}]
set deep_half [expr {$hole_half + 1.03}]
set well_half [expr {$deep_half + 0.4}]

proc cascode_row {y drain_x} {
    global row_x finger_pitch ncasc_x
    rect metal1 [expr {$row_x - 5.795}] [expr {$y + 0.605}] [expr {$row_x + 5.795}] [expr {$y + 0.835}]
    via1_flat $ncasc_x [expr {$y + 0.72}]
    foreach finger {-4 -2 0 2 4} {
        set x [expr {$row_x + $finger * $finger_pitch}]
        rect locali [expr {$x - 0.085}] [expr {$y - 1.38}] [expr {$x + 0.085}] [expr {$y - 0.775}]
    }
    foreach finger {-3 -1 1 3} {
        set x [expr {$row_x + $finger * $finger_pitch}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 1.45}] [expr {$x + 0.115}] [expr {$y - 0.755}]
    }
    rect metal1 [expr {$row_x - 4.875}] [expr {$y - 1.46}] [expr {$row_x + 4.875}] [expr {$y - 1.13}]
    via1_flat $drain_x [expr {$y - 1.295}]
}

# horizontal ring and row taps keep their contacts clear of the side taps'
proc cascode_tap {y1 y2} {
    global row_x ring_half
    set y [expr {($y1 + $y2) / 2.0}]
    rect mvpsd [expr {$row_x - $ring_half}] $y1 [expr {$row_x + $ring_half}] $y2
    rect mvpsc [expr {$row_x - 6.2}] [expr {$y - 0.085}] [expr {$row_x + 6.2}] [expr {$y + 0.085}]
    rect locali [expr {$row_x - 6.7}] [expr {$y - 0.085}] [expr {$row_x + 6.7}] [expr {$y + 0.085}]
}

# a hole of rows from its lower edge; returns the first row's y
proc cascode_hole {name y1 rows drain_x {side_metal 0}} {
    global row_x row_pitch ring_half
    set first [expr {$y1 + 1.595}]
    set last  [expr {$first + ($rows - 1) * $row_pitch}]
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$first + $k * $row_pitch}]
        place X${name}_$k bias_cascode $row_x $y
        cascode_row $y $drain_x
        cascode_tap [expr {$y - 1.465}] [expr {$y - 1.125}]
    }
    cascode_tap [expr {$last + 1.05}] [expr {$last + 1.39}]
    set low  [expr {$first - 1.465}]
    set high [expr {$last + 1.39}]
    tap_strip mvpsd mvpsc [expr {$row_x - $ring_half}] $low [expr {$row_x - $ring_half + 0.29}] $high 0
    tap_strip mvpsd mvpsc [expr {$row_x + $ring_half - 0.29}] $low [expr {$row_x + $ring_half}] $high $side_metal
    return $first
}

proc hole_height {rows} {
    return [expr {($rows - 1) * $::row_pitch + 3.115}]
}

set hole_y1(M10) [expr {$deep_y1 + 1.03}]
set hole_y1(M12) [expr {$hole_y1(M10) + [hole_height 4] + 0.85}]
set hole_y1(M1)  [expr {$hole_y1(M12) + [hole_height 1] + 0.85}]
set deep_y2      [expr {$hole_y1(M1) + [hole_height 4] + 1.03}]
set well_y2      [expr {$deep_y2 + 0.4}]

set first(M10) [cascode_hole M10 $hole_y1(M10) 4 $vcas_x 1]
set first(M12) [cascode_hole M12 $hole_y1(M12) 1 $lane(pref) 1]
set first(M1)  [cascode_hole M1  $hole_y1(M1)  4 $iref_x]
set last_m1    [expr {$first(M1) + 3 * $row_pitch}]

rect dnwell [expr {$row_x - $deep_half}] $deep_y1 [expr {$row_x + $deep_half}] $deep_y2
rect nwell  [expr {$row_x - $well_half}] $well_y1 [expr {$row_x + $well_half}] $well_y2
foreach {name rows} {M10 4 M12 1 M1 4} {
    clear nwell [expr {$row_x - $hole_half}] $hole_y1($name) \
        [expr {$row_x + $hole_half}] [expr {$hole_y1($name) + [hole_height $rows]}]
}

# junction areas of the wells, for make wells: each hole is an isolated
# p-well on its cascode's source
set table [open bias.wells w]
foreach {name net rows} {M10 vsink 4 M12 prefsink 1 M1 diode 4} {
    set width  [expr {2 * $hole_half}]
    set height [hole_height $rows]
    puts $table [format "%-10s %.3f %.3f" $net [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}
set width  [expr {2 * $deep_half}]
set height [expr {$deep_y2 - $deep_y1}]
puts $table [format "%-10s %.3f %.3f" deep_nwell [expr {$width * $height}] [expr {2 * ($width + $height)}]]
close $table

# n-tap of the ring on vdd
tap_strip mvnsd mvnsc [expr {$row_x - $well_half + 0.33}] [expr {$well_y1 + 0.33}] 19.0 [expr {$well_y1 + 0.67}]
via1_flat $vdd_x [expr {$well_y1 + 0.5}]

# M1's body and source (diode) up to the reference row from its top tap
set diode_y [expr {$last_m1 + 1.22}]
mcon $lane(diode) $diode_y
via1_flat $lane(diode) $diode_y

# M12's body and source out to the prefsink lane
set side_x [expr {$row_x + $ring_half - 0.145}]
set prefsink_y 95.0
rect metal1 [expr {$side_x - 0.145}] [expr {$prefsink_y - 0.15}] [expr {$lane(prefsink) + 0.19}] [expr {$prefsink_y + 0.15}]
via1_flat $lane(prefsink) $prefsink_y

# ---------------------------------------------------------------------------
# Tail pair, start-up and R1 east of the deep n-well
# ---------------------------------------------------------------------------
# M8 and M11 are one two-finger cell on their shared vss source, turned so
# that the gates face east. Every net leaves on metal 3 from x 22.35, clear
# of the data_b track, and R1's from x 24.0, east of it.

set column_x 21.4
set tail_y   87.5
set start_y  99.0
set via_x    22.35

place XM8 bias_tail $column_x $tail_y 90
set m8_drain  [expr {$tail_y + 4.29}]
set m11_drain [expr {$tail_y - 4.29}]

# gates and M8's drain on ntail
rect metal1 22.405 [expr {$tail_y - 4.125}] 22.635 [expr {$m8_drain + 0.115}]
rect metal1 22.245 [expr {$m8_drain - 0.115}] 22.635 [expr {$m8_drain + 0.115}]
stack12 $via_x $m8_drain
horizontal metal3 $m8_drain [expr {$ntail_x - 0.2}] [expr {$via_x + 0.2}] 0.3
via2 $ntail_x $m8_drain

# shared source on vss
rect metal1 20.01 [expr {$tail_y - 0.115}] 20.245 [expr {$tail_y + 0.115}]
via1 $vss_x $tail_y

# M11's drain west to M10's body and source (vsink)
rect metal1 [expr {$side_x - 0.145}] [expr {$m11_drain - 0.15}] 20.4 [expr {$m11_drain + 0.15}]

# start-up M13: west side ncasc, east side pref, gate nbias
place XM13 bias_startup $column_x $start_y
set start_s [expr {$start_y - 1.4}]
set start_d [expr {$start_y - 0.15}]
set start_g [expr {$start_y + 1.15}]
rect metal1 20.39 [expr {$start_s - 0.15}] 20.62 [expr {$start_y - 0.905}]
rect metal1 20.39 [expr {$start_s - 0.15}] 22.51 [expr {$start_s + 0.15}]
rect metal1 21.9 [expr {$start_y + 0.755}] 22.51 [expr {$start_g + 0.16}]
foreach {y x} [list $start_s $ncasc_x $start_d $lane(pref) $start_g $nbias_x] {
    stack12 $via_x $y
    horizontal metal3 $y [expr {$x - 0.2}] [expr {$via_x + 0.2}] 0.3
    via2 $x $y
}

# R1 from iref (south end) to nbias (north end)
set resistor_x 23.9
set resistor_y 98.5
place XR1 bias_resistor $resistor_x $resistor_y
foreach {y x} [list [expr {$resistor_y - 6.0}] $iref_x [expr {$resistor_y + 6.0}] $nbias_x] {
    stack12 24.0 $y
    horizontal metal3 $y [expr {$x - 0.2}] 24.2 0.3
    via2 $x $y
}

# p-tap for LU.2, tied to vss along the strip's south edge
tap_strip mvpsd mvpsc 22.85 82.0 23.19 107.0
rect metal1 20.01 82.0 23.165 82.3
via1_flat $vss_x 82.15

# ---------------------------------------------------------------------------
# Reference row of 33 unit sinks, y 109.8 to the top
# ---------------------------------------------------------------------------
# Drawn by the DAC's own array procedure, so that it matches the DAC's
# units: 32 on diode and the spare at the east end on vss, drains at the
# bottom next to M1. The 32 have their inner nodes joined level by level,
# as the schematic joins them.

set array_y   109.8
set reference [sink::array $array_y [list [concat down [lrepeat 32 diode] vss]] 1]
set height    [dict get $reference top]

lassign [dict get $reference "0 drain diode"] track_y
via1_flat $lane(diode) $track_y
vertical metal2 $lane(diode) [expr {$diode_y - 0.15}] [expr {$track_y + 0.15}] 0.3

foreach {y x1 x2} [dict get $reference nbias] {
    via1_flat $nbias_x $y
}
foreach {y x1 x2} [dict get $reference vss] {
    via1_flat $vss_x $y
}

# ---------------------------------------------------------------------------
# Tracks and lanes on metal 2
# ---------------------------------------------------------------------------

vertical metal2 $vdd_x   0 $height [track_width vdd]
vertical metal2 $vss_x   0 $height [track_width vss]
vertical metal2 $iref_x  0 [expr {$last_m1 - 1.145}] [track_width iref]
vertical metal2 $ncasc_x [expr {$strip_y_of(2) - 0.15}] $height [track_width ncasc]
vertical metal2 $ntail_x [expr {$strip_y_of(1) - 0.15}] $height [track_width ntail]
vertical metal2 $vcas_x  2.14 $height [track_width vcas]
vertical metal2 $nbias_x [expr {$m3_gate - 0.15}] $height [track_width nbias]
vertical metal2 $lane(pref)     [expr {$strip_y_of(0) - 0.15}] [expr {$start_d + 0.2}] 0.3
vertical metal2 $lane(prefsink) [expr {$centre3 - 0.15}] [expr {$prefsink_y + 0.15}] 0.3

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc port_label {name x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name center metal2
}

foreach name {nbias ncasc ntail vcas vdd vss} {
    port_label $name [track_x $name] [expr {$height - 0.15}]
}
foreach name {iref vdd vss} {
    port_label $name [track_x $name] 0.15
}

# ---------------------------------------------------------------------------
# Flat cell, free tracks and GDS
# ---------------------------------------------------------------------------
# Magic derives HVI cell by cell and warns that parent and child disagree
# where the top cell's taps meet a device's HVI, so the cell is flattened
# before its GDS is written.

select top cell
save bias_drawn
flatten bias
load bias
property FIXED_BBOX "0 0 [internal $pitch] [internal $height]"

# Other blocks' lines pass over the bias on every track but its own.
set own {vdd vss iref nbias ncasc ntail vcas}
foreach name [concat [array names column] [array names edge]] {
    if {$name in $own} {
        continue
    }
    set half [expr {[track_width $name] / 2.0 + 0.3}]
    set x [track_x $name]
    select clear
    box values [internal [expr {$x - $half}]] 0 [internal [expr {$x + $half}]] [internal $height]
    select area metal2,via1,via2
    if {[lindex [what -list] 0] ne ""} {
        error "metal 2 on the $name track"
    }
}
select clear

save bias
gds write bias.gds
quit -noprompt
