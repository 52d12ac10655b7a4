# ---------------------------------------------------------------------------
# current_dac.tcl    Magic layout of the column's current DAC
# ---------------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
file delete -force current_dac.mag

drc off
snap internal
source [file join $root layout pixel_tracks.tcl]
source [file join $root layout edge_tracks.tcl]
source [file join $root layout sink_array.tcl]

load current_dac -silent
snap internal

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc via3 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# contacts onto a rail or track whose metal 1 is drawn separately
proc bare_mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    square mcon $x $y 0.17
}

proc bare_via1 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    square via1 $x $y 0.26
}

# poly contact on a gate or bar, its local interconnect long in x
proc gate_contact {x y} {
    square poly $x $y 0.33
    square pc $x $y 0.17
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square mcon $x $y 0.17
}

# contact column over a diffusion from y1 to y2, on metal 1 when asked
proc contact_column {contact x y1 y2 {metal 1}} {
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect locali   [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    if {$metal} {
        rect mcon   [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

# ---------------------------------------------------------------------------
# Metal 2 tracks
# ---------------------------------------------------------------------------
# Only the DAC's own nets use metal 2, each on its track. The other tracks
# are kept clear by half their width plus 0.3 um, and every via pad on
# metal 2 lies outside those zones and clear of the own lines present.

set own_tracks {}
foreach name {col vdd vss} {
    dict set own_tracks $name $column($name)
}
foreach name {code0 code1 code2 code3 code4 code5 vddl rep nbias ncasc} {
    dict set own_tracks $name $edge($name)
}
set reserved {}
foreach name {monl vcas data data_b} {
    lassign $column($name) x width
    lappend reserved [expr {$x - $width / 2.0 - 0.3}] [expr {$x + $width / 2.0 + 0.3}]
}
foreach name {ntail pre_hb iref} {
    lassign $edge($name) x width
    lappend reserved [expr {$x - $width / 2.0 - 0.3}] [expr {$x + $width / 2.0 + 0.3}]
}

proc track_x {name} {
    return [lindex [dict get $::own_tracks $name] 0]
}

# intervals where a 0.3 um via pad can be centred, given the lines present
proc pad_intervals {present} {
    set blocked {}
    foreach {x1 x2} $::reserved {
        lappend blocked [list [expr {$x1 - 0.15}] [expr {$x2 + 0.15}]]
    }
    foreach name $present {
        lassign [dict get $::own_tracks $name] x width
        lappend blocked [list [expr {$x - $width / 2.0 - 0.29}] [expr {$x + $width / 2.0 + 0.29}]]
    }
    set blocked [lsort -real -index 0 $blocked]
    set free {}
    set start 0.85
    foreach span $blocked {
        lassign $span x1 x2
        if {$x1 > $start} {
            lappend free [list $start $x1]
        }
        set start [expr {max($start, $x2)}]
    }
    if {$start < $::pitch - 0.85} {
        lappend free [list $start [expr {$::pitch - 0.85}]]
    }
    return $free
}

# the pad centre nearest to x
proc pad_near {x present} {
    set best {}
    foreach span [pad_intervals $present] {
        lassign $span x1 x2
        set candidate [expr {min(max($x, $x1), $x2)}]
        if {$best eq "" || abs($candidate - $x) < abs($best - $x)} {
            set best $candidate
        }
    }
    return [expr {round($best * 200.0) / 200.0}]
}

# pad centres at a 0.7 um pitch within the free intervals
proc pad_slots {present} {
    set slots {}
    foreach span [pad_intervals $present] {
        lassign $span x1 x2
        for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + 0.7}]} {
            lappend slots [expr {round($x * 200.0) / 200.0}]
        }
    }
    return $slots
}

# ---------------------------------------------------------------------------
# Vertical lines on metal 4
# ---------------------------------------------------------------------------
# One position a line, on a 0.7 um pitch from x = 0.6 um. Each cascode
# source line runs from its p-well up to its bit's band; each sink line runs
# from the array down to its bit's band. A sink line shares the position of
# a cascode line whose band lies below its own.

proc line_x {index} {
    return [expr {0.6 + 0.7 * $index}]
}

array set line_index {
    casc0  13  rcasc0 14  casc1  9   rcasc1 10  casc2  11  rcasc2 12
    casc3  7   rcasc3 8   casc4  5   rcasc4 6   casc5  3   rcasc5 4
    dump0  27  rdump0 28  dump1  18  rdump1 19  dump2  20  rdump2 21
    dump3  22  rdump3 23  dump4  24  rdump4 25  dump5  29  rdump5 30
    sink0  17  rsink0 15  sink1  13  rsink1 14  sink2  27  rsink2 28
    sink3  9   rsink3 10  sink4  18  rsink4 19  sink5  11  rsink5 12
}

# The replica joins exist only in the array, where the cascode lines have
# ended, so they reuse those positions and avoid only the sinks'.
set join_indices {0 1 2 5 6 7 16 20 21 22 23 24 25 26 29 30 31 32 33 34}

proc line_of {name} {
    return [line_x $::line_index($name)]
}

# A via stack from metal 1 at the pad, a metal 3 jog to the line and a via
# onto metal 4. Short jogs are lengthened to metal 3's minimum area.
proc jog {pad_x y line} {
    via1 $pad_x $y
    via2 $pad_x $y
    set x1 [expr {min($pad_x, $line) - 0.2}]
    set x2 [expr {max($pad_x, $line) + 0.2}]
    if {$x2 - $x1 < 0.7} {
        set x2 [expr {$x1 + 0.7}]
    }
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    via3 $line $y
}

# ends of each metal 4 line, gathered while the regions are drawn
array set line_ends {}
proc line_end {name y} {
    lappend ::line_ends($name) $y
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# From the bottom: the cascodes' deep n-well, the steering periphery, one
# band a bit, and the unit array. The deep n-well keeps half of dnwell.3
# (3.15 um) from every edge, so that copies abutted or mirrored on any side
# keep 6.3 um. The periphery's LV n-well keeps nwell.7 (4.5 um) from it.

set dnwell_margin 3.15
set dnwell_x1     $dnwell_margin
set dnwell_x2     [expr {$pitch - $dnwell_margin}]
set dnwell_y1     $dnwell_margin
set ring_outside  0.40
set ring_inside   1.03
set strip         0.85
set hole_x1       [expr {$dnwell_x1 + $ring_inside}]
set hole_x2       [expr {$dnwell_x2 - $ring_inside}]

set finger_length 1.2
set finger_width  1.2
set finger_pitch  1.49
set row_pitch     1.5

set band_height   6.44
set lv_spacing    4.5

# ---------------------------------------------------------------------------
# Cascode p-wells
# ---------------------------------------------------------------------------
# Each p-well is a hole in the n-well of the deep n-well, with a p-tap along
# its lower side as source bus and rows of W 1.2 L 1.2 fingers above it.
# Every poly column runs through all rows of its well into a bar above
# them, and the bars reach the ncasc line in the strip between the left
# and right wells. Source columns run down to the tap on metal 1, drain
# columns up to a drain bus over the bar.

proc hole_width {columns} {
    return [expr {0.68 + 0.29 + $::finger_pitch * $columns}]
}

set ncasc_x 12.85

# one well; returns its hole, the tap's and drain bus's y, the span of its
# gates and drains, and the top of its rows
proc cascode_well {x1 y1 columns rows} {
    set diff_x1 [expr {$x1 + 0.34}]
    set diff_x2 [expr {$diff_x1 + 0.29 + $::finger_pitch * $columns}]
    set x2      [expr {$diff_x2 + 0.34}]
    set tap_y1  [expr {$y1 + 0.13}]
    set tap_y2  [expr {$y1 + 0.43}]
    set first   [expr {$y1 + 0.8}]
    set top     [expr {$first + $rows * $::finger_width + ($rows - 1) * ($::row_pitch - $::finger_width)}]
    set y2      [expr {$top + 0.34}]

    # source bus on the tap
    tap_strip mvpsd mvpsc [expr {$x1 + 0.13}] $tap_y1 [expr {$x2 - 0.13}] $tap_y2
    set tap_y [expr {($tap_y1 + $tap_y2) / 2.0}]

    # rows and poly columns
    for {set row 0} {$row < $rows} {incr row} {
        set ry [expr {$first + $row * $::row_pitch}]
        rect mvndiff $diff_x1 $ry $diff_x2 [expr {$ry + $::finger_width}]
    }
    set gates {}
    for {set i 0} {$i < $columns} {incr i} {
        set gx [expr {$diff_x1 + 0.29 + $i * $::finger_pitch}]
        rect poly $gx [expr {$first - 0.13}] [expr {$gx + $::finger_length}] [expr {$top + 0.6}]
        lappend gates $gx
    }

    # source and drain columns
    set drains {}
    for {set i 0} {$i <= $columns} {incr i} {
        set x [expr {$diff_x1 + 0.145 + $i * $::finger_pitch}]
        for {set row 0} {$row < $rows} {incr row} {
            set ry [expr {$first + $row * $::row_pitch}]
            rect mvndc [expr {$x - 0.085}] [expr {$ry + 0.06}] [expr {$x + 0.085}] [expr {$ry + $::finger_width - 0.06}]
            rect mcon  [expr {$x - 0.085}] [expr {$ry + 0.06}] [expr {$x + 0.085}] [expr {$ry + $::finger_width - 0.06}]
        }
        rect locali [expr {$x - 0.085}] [expr {$first - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] $tap_y [expr {$x + 0.115}] $top
        } else {
            rect metal1 [expr {$x - 0.115}] $first [expr {$x + 0.115}] [expr {$top + 0.55}]
            lappend drains $x
        }
    }
    set bus_y [expr {$top + 0.4}]
    set gate_x1 [lindex $gates 0]
    set gate_x2 [expr {[lindex $gates end] + $::finger_length}]
    set drain_x1 [expr {[lindex $drains 0] - 0.115}]
    set drain_x2 [expr {[lindex $drains end] + 0.115}]
    return [list $x1 $y1 $x2 $y2 $tap_y $bus_y $gate_x1 $gate_x2 $drain_x1 $drain_x2 $top]
}

# poly bar from a side's gates to the ncasc line
proc well_bar {gate_x1 gate_x2 top} {
    set x1 [expr {min($gate_x1, $::ncasc_x - 0.165)}]
    set x2 [expr {max($gate_x2, $::ncasc_x + 0.165)}]
    rect poly $x1 [expr {$top + 0.3}] $x2 [expr {$top + 0.6}]
}

# Bands from the bottom. Each band lists its wells as {net columns rows},
# the left ones first; the left wells drain onto col or rep, the right ones
# onto vdd.
set bands {
    {{{casc[5]}  4 8} {{dump[5]}  4 8}}
    {{{casc[4]}  4 4} {{dump[4]}  4 4}}
    {{{casc[3]}  4 2} {{dump[3]}  4 2}}
    {{{casc[2]}  4 1} {{dump[2]}  4 1}}
    {{{casc[1]}  2 1} {{casc[0]}  1 1} {{dump[1]}  2 1} {{dump[0]}  1 1}}
    {{{rcasc[1]} 2 1} {{rcasc[0]} 1 1} {{rdump[1]} 2 1} {{rdump[0]} 1 1}}
    {{{rcasc[2]} 4 1} {{rdump[2]} 4 1}}
    {{{rcasc[3]} 4 2} {{rdump[3]} 4 2}}
    {{{rcasc[4]} 4 4} {{rdump[4]} 4 4}}
    {{{rcasc[5]} 4 8} {{rdump[5]} 4 8}}
}

# The deep n-well's right ring carries an n-tap strap on vdd, which the
# dump wells' drain buses reach.
set strap_x1 21.5
set strap_x2 21.92

set present_cascode {code0 code1 code2 code3 code4 code5 vddl col rep nbias vdd vss}
set wells {}
set y [expr {$dnwell_y1 + $ring_inside}]
set main_drain_y {}
set replica_drain_y {}
foreach band $bands {
    set rows [lindex $band 0 2]
    set count [llength $band]
    set half [expr {$count / 2}]
    set left [lrange $band 0 [expr {$half - 1}]]
    set right [lrange $band $half end]

    # left wells from the west edge of the holes, right wells to the east
    set x $hole_x1
    set placed {}
    foreach well $left {
        lassign $well net columns
        lappend placed $net $x left $columns
        set x [expr {$x + [hole_width $columns] + $strip}]
    }
    set x $hole_x2
    set right_placed {}
    foreach well [lreverse $right] {
        lassign $well net columns
        set x [expr {$x - [hole_width $columns]}]
        set right_placed [linsert $right_placed 0 $net $x right $columns]
        set x [expr {$x - $strip}]
    }
    lappend placed {*}$right_placed

    set bars {}
    set drains {}
    foreach {net x side columns} $placed {
        set geometry [cascode_well $x $y $columns $rows]
        lassign $geometry hx1 hy1 hx2 hy2 tap_y bus_y gate_x1 gate_x2 drain_x1 drain_x2 top
        lappend wells $net [list $hx1 $hy1 $hx2 $hy2]
        dict lappend bars $side $gate_x1 $gate_x2
        dict lappend drains $side $drain_x1 $drain_x2

        # Source bus onto its line. The left pads lie between col and vddl,
        # west of the left bit 0 well, whose tap reaches back over the strip.
        regexp {^(r?)(casc|dump)\[([0-9])\]$} $net -> replica kind bit
        set line_name $replica$kind$bit
        set line [line_of $line_name]
        if {$side eq "left"} {
            set pad_x [pad_near 7.55 $present_cascode]
            if {$hx1 > 8.5} {
                set pad_x [pad_near 8.85 $present_cascode]
                rect metal1 [expr {$pad_x - 0.16}] [expr {$tap_y - 0.145}] [expr {$hx1 + 0.4}] [expr {$tap_y + 0.145}]
            }
        } else {
            set pad_x [pad_near [expr {$hx1 < 17 ? 14.3 : 19.0}] $present_cascode]
        }
        jog $pad_x $tap_y $line
        line_end $line_name $tap_y
    }

    # one bar and one drain bus for each side
    foreach side {left right} {
        set xs [lsort -real [dict get $bars $side]]
        well_bar [lindex $xs 0] [lindex $xs end] $top
        set xs [lsort -real [dict get $drains $side]]
        set bus_x1 [lindex $xs 0]
        set bus_x2 [lindex $xs end]
        set net [lindex $placed [expr {$side eq "left" ? 0 : 4 * $half}]]
        if {$side eq "left"} {
            if {[string match r* $net]} {
                set bus_x2 [expr {max($bus_x2, [track_x rep] + 0.16)}]
                lappend replica_drain_y $bus_y
            } else {
                lappend main_drain_y $bus_y
            }
        } else {
            set bus_x2 [expr {$strap_x2 - 0.1}]
        }
        rect metal1 $bus_x1 [expr {$bus_y - 0.15}] $bus_x2 [expr {$bus_y + 0.15}]
        if {$side eq "left"} {
            via1 [track_x [expr {[string match r* $net] ? "rep" : "col"}]] $bus_y
        } else {
            via1 [track_x vdd] $bus_y
        }
    }
    gate_contact $ncasc_x [expr {$top + 0.45}]
    rect metal1 [expr {$ncasc_x - 0.15}] [expr {$top + 0.29}] [expr {$ncasc_x + 0.15}] [expr {$top + 0.61}]

    set y [expr {$top + 0.34 + $strip}]
}
set dnwell_y2 [expr {$y - $strip + $ring_inside}]

# wells: deep n-well, its n-well ring and the holes
rect dnwell $dnwell_x1 $dnwell_y1 $dnwell_x2 $dnwell_y2
rect nwell [expr {$dnwell_x1 - $ring_outside}] [expr {$dnwell_y1 - $ring_outside}] \
    [expr {$dnwell_x2 + $ring_outside}] [expr {$dnwell_y2 + $ring_outside}]
foreach {net hole} $wells {
    box values {*}[lmap value $hole {internal $value}]
    erase nwell
}

# n-tap strap on the right ring
tap_strip mvnsd mvnsc $strap_x1 [expr {$dnwell_y1 - $ring_outside + 0.33}] \
    $strap_x2 [expr {$dnwell_y2 + $ring_outside - 0.33}]

# ncasc line in the strip, down below the ring onto its track
set ncasc_y 1.5
set ncasc_top [expr {$dnwell_y2 - $ring_inside}]
vertical metal1 $ncasc_x $ncasc_y $ncasc_top 0.3
horizontal metal1 $ncasc_y [expr {$ncasc_x - 0.15}] [expr {[track_x ncasc] + 0.16}] 0.3
via1 [track_x ncasc] $ncasc_y

# ---------------------------------------------------------------------------
# Periphery
# ---------------------------------------------------------------------------
# One band a bit, from bit 0 at the bottom. Each band has a replica row over
# steer_b (B), the shared steer track (M), a main row and steer_b again (T),
# with vddl rails at both ends. West to east: the bit's two inverters (nfets
# in the replica row, pfets in the main row), a pull-up pair and a
# steering-switch pair in each row, and the switches' p-tap under vss.
# Gates run vertically; sources and drains leave the rows only through
# local interconnect under the tracks or through via stacks in place.

set periphery_y [expr {$dnwell_y2 + $lv_spacing}]

# Heights within a band. A gate contact's centre lies 0.275 um beyond its
# diffusion, which puts each track 0.275 um from the rows beside it.
array set band_offset {
    rail_low   0.22
    track_b    0.67
    replica    0.945
    track_m    3.22
    main       3.495
    track_t    5.77
    rail_high  6.22
}

proc band_y {bit name} {
    return [expr {$::periphery_y + $bit * $::band_height + $::band_offset($name)}]
}

set inverter_x  7.8
set pull_up_x   13.78
set switch_x    17.755
set nwell_west  7.4
set nwell_east  16.85
set ptap_x1     20.0
set ptap_x2     20.4
set rail_strap  13.3

# a two-gate device: diffusion from x with the given source/drain widths and
# gate lengths; returns the centres of its source/drain columns and gates
proc pair {diffusion x y width sd lengths} {
    set columns {}
    set gates {}
    set edge $x
    foreach s $sd l [concat $lengths {{}}] {
        lappend columns [expr {$edge + $s / 2.0}]
        set edge [expr {$edge + $s}]
        if {$l ne ""} {
            lappend gates [expr {$edge + $l / 2.0}]
            set edge [expr {$edge + $l}]
        }
    }
    rect $diffusion $x $y $edge [expr {$y + $width}]
    return [list $columns $gates $edge]
}

proc gate_column {x length y1 y2} {
    vertical poly $x $y1 $y2 $length
}

for {set bit 0} {$bit < 6} {incr bit} {
    set yb        [expr {$periphery_y + $bit * $band_height}]
    set rail_low  [band_y $bit rail_low]
    set track_b   [band_y $bit track_b]
    set yr        [band_y $bit replica]
    set track_m   [band_y $bit track_m]
    set ym        [band_y $bit main]
    set track_t   [band_y $bit track_t]
    set rail_high [band_y $bit rail_high]

    # inverters: code to steer_b (first gate), steer_b to steer (second)
    set sd {0.29 0.7 0.29}
    lassign [pair pdiff $inverter_x [expr {$ym + 0.8}] 1.1 $sd {0.15 0.15}] columns gates
    pair ndiff $inverter_x $yr 0.55 $sd {0.15 0.15}
    lassign $columns west middle east
    lassign $gates code_gate steer_b_gate
    gate_column $code_gate 0.15 [expr {$yr - 0.13}] [expr {$ym + 2.03}]
    gate_column $steer_b_gate 0.15 $track_b $track_t
    gate_contact $code_gate $track_m
    gate_contact $steer_b_gate $track_b
    gate_contact $steer_b_gate $track_t
    contact_column pdc $west   [expr {$ym + 0.8}] [expr {$ym + 1.9}]
    contact_column pdc $middle [expr {$ym + 0.8}] [expr {$ym + 1.9}] 0
    contact_column pdc $east   [expr {$ym + 0.8}] [expr {$ym + 1.9}]
    contact_column ndc $west   $yr [expr {$yr + 0.55}]
    contact_column ndc $middle $yr [expr {$yr + 0.55}] 0
    contact_column ndc $east   $yr [expr {$yr + 0.55}]
    vertical metal1 $west [expr {$ym + 1.0}] $track_t 0.23
    vertical metal1 $west $track_b [expr {$yr + 0.45}] 0.23
    vertical metal1 $east $track_m [expr {$ym + 1.0}] 0.23
    vertical metal1 $east [expr {$yr + 0.1}] $track_m 0.23
    vertical locali $middle [expr {$ym + 1.0}] $rail_high 0.17
    vertical locali $middle $rail_low [expr {$yr + 0.45}] 0.17
    bare_mcon $middle $rail_high
    bare_mcon $middle $rail_low

    # code input on metal 1 at the M track's height, west of the track
    set code_x [track_x code$bit]
    horizontal metal1 $track_m [expr {$code_x - 0.16}] [expr {$code_gate + 0.145}] 0.23
    via1 $code_x $track_m

    # steer_b tracks joined under M, west of the inverters
    set join_x [expr {$inverter_x - 0.5}]
    vertical locali $join_x $track_b $track_t 0.17
    bare_mcon $join_x $track_b
    bare_mcon $join_x $track_t

    # pull-ups: dump, steer_b, vddl, steer, casc
    set sd {0.29 0.29 0.29}
    foreach row_y [list $ym $yr] {
        lassign [pair pdiff $pull_up_x [expr {$row_y + 0.79}] 0.42 $sd {1.0 1.0}] columns gates
        lassign $columns dump_column vddl_column casc_column
        foreach sd_x $columns {
            contact_column pdc $sd_x [expr {$row_y + 0.79}] [expr {$row_y + 1.21}] [expr {$sd_x != $vddl_column}]
        }
    }
    lassign $gates steer_b_gate steer_gate
    gate_column $steer_gate 1.0 $track_m [expr {$ym + 1.34}]
    gate_column $steer_gate 1.0 [expr {$yr + 0.66}] $track_m
    gate_column $steer_b_gate 1.0 $track_b $track_t
    gate_contact $steer_gate $track_m
    gate_contact $steer_b_gate $track_b
    gate_contact $steer_b_gate $track_t
    vertical locali $vddl_column [expr {$ym + 1.0}] $rail_high 0.17
    vertical locali $vddl_column $rail_low [expr {$yr + 1.0}] 0.17
    bare_mcon $vddl_column $rail_high
    bare_mcon $vddl_column $rail_low
    set pull_up_dump $dump_column
    set pull_up_casc $casc_column

    # switches: casc, steer, sink, steer_b, dump
    set sd {0.29 0.29 0.29}
    foreach row_y [list $ym $yr] {
        lassign [pair mvndiff $switch_x $row_y 2.0 $sd {0.5 0.5}] columns gates
        foreach sd_x $columns {
            contact_column mvndc $sd_x $row_y [expr {$row_y + 2.0}]
        }
    }
    lassign $columns casc_column sink_column dump_column
    lassign $gates steer_gate steer_b_gate
    gate_column $steer_gate 0.5 [expr {$yr - 0.13}] [expr {$ym + 2.13}]
    gate_column $steer_b_gate 0.5 $track_b $track_t
    gate_contact $steer_gate $track_m
    gate_contact $steer_b_gate $track_b
    gate_contact $steer_b_gate $track_t

    # pull-up to switch, and both rows onto their lines
    foreach {row_y prefix} [list $ym "" $yr r] {
        horizontal metal1 [expr {$row_y + 1.0}] $pull_up_casc $casc_column 0.23
        vertical metal1 $pull_up_dump [expr {$row_y + 0.8}] [expr {$row_y + 1.9}] 0.23
        foreach {sd_x slot name} [list $sink_column 0.3 ${prefix}sink$bit \
                $casc_column 1.0 ${prefix}casc$bit $dump_column 1.7 ${prefix}dump$bit] {
            jog $sd_x [expr {$row_y + $slot}] [line_of $name]
            line_end $name [expr {$row_y + $slot}]
        }
        via1 $pull_up_dump [expr {$row_y + 1.7}]
        via2 $pull_up_dump [expr {$row_y + 1.7}]
        horizontal metal3 [expr {$row_y + 1.7}] $pull_up_dump $dump_column 0.4
    }

    # tracks
    set track_east [expr {$steer_b_gate + 0.145}]
    horizontal metal1 $track_b [expr {$join_x - 0.145}] $track_east 0.23
    horizontal metal1 $track_t [expr {$join_x - 0.145}] $track_east 0.23
    horizontal metal1 $track_m [expr {$east - 0.115}] [expr {$steer_gate + 0.145}] 0.23

    # rails: vddl over an n-tap on top, vss and vddl below, joined to the
    # upper rail under the tracks
    horizontal metal1 $rail_high [expr {$nwell_west + 0.2}] [expr {$pull_up_x + 2.87}] 0.3
    tap_strip nsd nsc [expr {$nwell_west + 0.3}] [expr {$rail_high - 0.15}] \
        [expr {$pull_up_x + 2.77}] [expr {$rail_high + 0.15}]
    bare_via1 [track_x vddl] $rail_high
    horizontal metal1 $rail_low 0.265 [expr {$middle + 0.145}] 0.3
    tap_strip psd psc 0.8 [expr {$rail_low - 0.15}] 6.8 [expr {$rail_low + 0.15}]
    horizontal metal1 $rail_low [expr {$rail_strap - 0.145}] [expr {$pull_up_x + 2.87}] 0.3
    vertical locali $rail_strap $rail_low $rail_high 0.17
    bare_mcon $rail_strap $rail_low
    bare_mcon $rail_strap $rail_high

    # n-well: the pfets' upper part in the west, the pull-ups' full band
    rect nwell $nwell_west [expr {$track_m + 0.2}] $nwell_east [expr {$rail_high + 0.33}]
    rect nwell [expr {$pull_up_x - 0.18}] $yb $nwell_east [expr {$rail_high + 0.33}]
}
set periphery_top [expr {$periphery_y + 6 * $band_height}]

# switches' p-tap under vss, and the west vss strap up to the array's tap
set vss_x [track_x vss]
tap_strip mvpsd mvpsc $ptap_x1 [expr {$periphery_y + 0.1}] $ptap_x2 [expr {$periphery_top - 0.1}]
for {set bit 0} {$bit < 6} {incr bit} {
    via1 $vss_x [expr {[band_y $bit replica] + 1.0}]
    via1 $vss_x [expr {[band_y $bit main] + 1.0}]
}

# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------
# Rows from the bottom: replica, main, main, replica. Each half's rows face
# each other with their vss ends, so that the array is symmetric about its
# centre in y. Row A holds bit 0, row B the spare.

set array_y [expr {$periphery_top + 0.6}]

# Group tracks 0.8 um apart, so that via stacks on neighbouring tracks keep
# metal 3's 0.3 um spacing wherever they fall in x.
set sink::track_pitch 0.8

proc row_pattern {prefix kind} {
    set groups {}
    for {set i 0} {$i < 32} {incr i} {
        if {$i < 8 || $i >= 24} {
            set bit 5
        } elseif {$i < 12 || $i >= 20} {
            set bit 4
        } elseif {$i < 14 || $i >= 18} {
            set bit 3
        } elseif {$i == 14 || $i == 17} {
            set bit 2
        } elseif {$i == 15} {
            set bit [expr {$kind eq "A" ? 0 : 1}]
        } else {
            set bit [expr {$kind eq "A" ? 1 : "spare"}]
        }
        lappend groups [expr {$bit eq "spare" ? "vss" : "$prefix$bit"}]
    }
    return $groups
}

set rows [list \
    [list down {*}[row_pattern r A]] \
    [list down {*}[row_pattern b B]] \
    [list up   {*}[row_pattern b A]] \
    [list up   {*}[row_pattern r B]]]
set array [sink::array $array_y $rows 1]
set array_top [dict get $array top]

# extend a group's track to x and return its y
proc track_at {key x} {
    lassign [dict get $::array $key] y x1 x2
    rect metal1 [expr {min($x1, $x - 0.16)}] [expr {$y - 0.115}] [expr {max($x2, $x + 0.16)}] [expr {$y + 0.115}]
    return $y
}

set present_array {col rep vdd vss}

# main joins on metal 3, each at a pad position of its own
set slots [pad_slots $present_array]
set index 0
for {set bit 1} {$bit < 6} {incr bit} {
    for {set level 1} {$level <= 4} {incr level} {
        set x [lindex $slots $index]
        incr index
        set y1 [track_at "1 inner$level b$bit" $x]
        set y2 [track_at "2 inner$level b$bit" $x]
        foreach y [list $y1 $y2] {
            via1 $x $y
            via2 $x $y
        }
        vertical metal3 $x $y1 $y2 0.4
    }
}

# replica joins on metal 4
set index 0
for {set bit 1} {$bit < 6} {incr bit} {
    for {set level 1} {$level <= 4} {incr level} {
        set name rjoin${bit}_$level
        set line_index($name) [lindex $join_indices $index]
        incr index
        set line [line_of $name]
        set pad_x [pad_near $line $present_array]
        foreach row_index {0 3} {
            set y [track_at "$row_index inner$level r$bit" $pad_x]
            jog $pad_x $y $line
            line_end $name $y
        }
    }
}

# sinks of both halves down to their bands
for {set bit 0} {$bit < 6} {incr bit} {
    foreach {prefix name rows_of_half} [list b sink$bit {1 2} r rsink$bit {0 3}] {
        set line [line_of $name]
        set pad_x [pad_near $line $present_array]
        foreach row_index $rows_of_half {
            set key "$row_index drain $prefix$bit"
            if {![dict exists $array $key]} {
                continue
            }
            set y [track_at $key $pad_x]
            jog $pad_x $y $line
            line_end $name $y
        }
    }
}

# vss buses onto the vss line, nbias onto the lowest nbias line
foreach {y x1 x2} [dict get $array vss] {
    via1 $vss_x $y
}
set nbias_y [lindex [dict get $array nbias] 0]
via1 [track_x nbias] $nbias_y

# west vss strap from the periphery's rails up to the array's tap
lassign [dict get $array tap] tap_x1 tap_x2
rect metal1 $tap_x1 [expr {$periphery_y + 0.07}] $tap_x2 [expr {$array_y + 0.5}]

# ---------------------------------------------------------------------------
# Metal 4 lines
# ---------------------------------------------------------------------------

foreach name [array names line_ends] {
    set ys [lsort -real $line_ends($name)]
    vertical metal4 [line_of $name] [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
}

# ---------------------------------------------------------------------------
# Metal 2 lines and ports
# ---------------------------------------------------------------------------

set height [expr {$array_top + 0.3}]

proc port_label {name x y1 y2 width} {
    set half [expr {$width / 2.0}]
    box values [internal [expr {$x - $half}]] [internal $y1] [internal [expr {$x + $half}]] [internal $y2]
    label $name center metal2
}

proc m2_line {name y1 y2} {
    lassign [dict get $::own_tracks $name] x width
    vertical metal2 $x $y1 $y2 $width
}

set main_low [lindex [lsort -real $main_drain_y] 0]
set replica_low [lindex [lsort -real $replica_drain_y] 0]
m2_line col [expr {$main_low - 0.2}] $height
m2_line rep [expr {$replica_low - 0.2}] $height
m2_line vdd 0 $height
m2_line vss 0 $height
for {set bit 0} {$bit < 6} {incr bit} {
    m2_line code$bit 0 [expr {[band_y $bit track_m] + 0.19}]
}
m2_line vddl 0 [expr {[band_y 5 rail_high] + 0.19}]
m2_line nbias 0 [expr {$nbias_y + 0.19}]
m2_line ncasc 0 [expr {$ncasc_y + 0.19}]

foreach name {col rep vdd vss} {
    lassign [dict get $own_tracks $name] x width
    port_label $name $x [expr {$height - 0.2}] $height $width
}
foreach name {code0 code1 code2 code3 code4 code5 vddl nbias ncasc vdd vss} {
    lassign [dict get $own_tracks $name] x width
    port_label $name $x 0 0.2 $width
}

# ---------------------------------------------------------------------------
# Well areas
# ---------------------------------------------------------------------------
# One line a p-well and one for the deep n-well: net, area (um^2) and
# perimeter (um) of the drawn wells.

set channel [open current_dac.wells w]
foreach {net hole} $wells {
    lassign $hole x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    puts $channel [format "%-10s %9.3f %8.3f" $net [expr {$w * $h}] [expr {2 * ($w + $h)}]]
}
set w [expr {$dnwell_x2 - $dnwell_x1}]
set h [expr {$dnwell_y2 - $dnwell_y1}]
puts $channel [format "%-10s %9.3f %8.3f" deep_nwell [expr {$w * $h}] [expr {2 * ($w + $h)}]]
close $channel

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

property FIXED_BBOX "0 0 [internal $pitch] [internal $height]"
select top cell
save current_dac
gds write current_dac.gds
puts "current_dac: height $height um"
quit -noprompt
