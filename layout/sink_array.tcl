# ---------------------------------------------------------------------------
# sink_array.tcl    array of W 0.42 L 20 unit sinks
# ---------------------------------------------------------------------------
# Sourced after pixel_tracks.tcl (rect, internal, pitch). Draws into the cell
# being edited, across the full column pitch, with x in um from the cell's
# west edge and y from the array's lower edge given by the caller.
#
# A unit is one vertical mvndiff stripe under five poly sheets. Stripes sit
# at a 0.72 um pitch, centred on the column. Every sheet of every row is one
# poly net (nbias), joined by a poly spine between the stripes and the p-tap
# at each end. A row is a stack of bands and sheets, counted from its vss
# end:
#
#     vss band, sheet 1, inner 1, sheet 2, ... inner 4, sheet 5, drain band
#
# Rows, and a dummy unit of one vss sheet below and above them, are separate
# diffusion with the same gap between each, so that every unit sees the same
# surroundings. Only li and metal 1 are used.

namespace eval sink {
    variable stripe_width  0.42
    variable stripe_pitch  0.72
    variable gate_length   20.0
    variable levels        5
    variable end_band      0.29  ;# 0.055 gate to contact, 0.17 contact, 0.065
    variable inner_band    0.40
    variable gap           0.80  ;# between rows, room for the nbias contacts
    variable dummy_length  5.0
    variable tap_space     0.37  ;# mvndiff to p-tap (diff/tap.9)
    variable spine_space   0.13  ;# poly beyond diffusion (poly.8)
    variable track_pitch   0.50
    variable track_first   0.60  ;# sheet edge to the first group track
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

proc sink::row_height {} {
    variable end_band
    variable inner_band
    variable gate_length
    variable levels
    return [expr {2 * $end_band + $levels * $gate_length + ($levels - 1) * $inner_band}]
}

proc sink::dummy_height {} {
    variable end_band
    variable dummy_length
    return [expr {2 * $end_band + $dummy_length}]
}

# height of an array of count rows, both dummies and the outer gaps included
proc sink::height {count} {
    variable gap
    return [expr {$count * [row_height] + 2 * [dummy_height] + ($count + 3) * $gap}]
}

# west edge of stripe index of count
proc sink::stripe_x {index count} {
    variable stripe_width
    variable stripe_pitch
    set span [expr {$count * $stripe_pitch - ($stripe_pitch - $stripe_width)}]
    return [expr {($::pitch - $span) / 2.0 + $index * $stripe_pitch}]
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc sink::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# contact on a stripe centred at x, y with li and, on request, metal 1
proc sink::contact {x y {metal 0}} {
    rect mvndc  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    if {$metal} {
        mcon $x $y
    }
}

proc sink::poly_contact {x y} {
    rect poly   [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc     [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# one stripe's bands: contacts at the given y, joined to metal 1 where asked
proc sink::stripe {x y1 y2 contacts} {
    variable stripe_width
    rect mvndiff $x $y1 [expr {$x + $stripe_width}] $y2
    set centre [expr {$x + $stripe_width / 2.0}]
    foreach {y metal} $contacts {
        contact $centre $y $metal
    }
}

# metal 1 bus over a band's contacts from one tap column to the other
proc sink::bus {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
# rows lists the rows from the bottom, each as {orientation group ...} with
# one group name a stripe from west to east (32 or 33 of them). Orientation
# up puts the drain band at the top, down at the bottom. Stripes of one
# group share a metal 1 track over the sheet next to their drain band. The
# group vss has its drain on vss (a spare). With join set, each group's
# inner bands are joined the same way, band by band, which makes a group's
# units at one level parallel devices; without it every stripe keeps its own
# inner nodes, as separate dac_unit instances have.
#
# Returns a dict:
#   top            upper edge of the array
#   tap            {x1 x2} of the west tap's metal 1 column (vss); the east
#                  one mirrors it about the column's centre
#   vss            {y x1 x2 ...} of the vss buses (metal 1)
#   nbias          {y x1 x2 ...} of the nbias lines (metal 1), one a gap
#   "row band group"  {y x1 x2} of a group's track (metal 1), band being
#                  drain or inner1 to inner4 from the vss end

proc sink::array {y0 rows {join 0}} {
    variable stripe_width
    variable gate_length
    variable levels
    variable end_band
    variable inner_band
    variable gap
    variable dummy_length
    variable tap_space
    variable spine_space
    variable track_pitch
    variable track_first

    set count [llength [lrange [lindex $rows 0] 1 end]]
    foreach row $rows {
        if {[llength $row] - 1 != $count} {
            error "sink::array: every row needs $count stripes"
        }
        if {[lindex $row 0] ni {up down}} {
            error "sink::array: orientation [lindex $row 0] is neither up nor down"
        }
    }
    set west  [stripe_x 0 $count]
    set east  [expr {[stripe_x [expr {$count - 1}] $count] + $stripe_width}]
    set top   [expr {$y0 + [height [llength $rows]]}]
    set result [dict create top $top vss {} nbias {}]

    # taps, from the column's edge, where they merge with the neighbour's
    set tap_inner [expr {$west - $tap_space}]
    set tap_x     [expr {$tap_inner / 2.0}]
    set tap_metal [list [expr {$tap_x - 0.115}] [expr {$tap_x + 0.115}]]
    dict set result tap $tap_metal
    foreach {x1 x2 centre} [list 0 $tap_inner $tap_x \
            [expr {$::pitch - $tap_inner}] $::pitch [expr {$::pitch - $tap_x}]] {
        rect mvpsd  $x1 $y0 $x2 $top
        rect mvpsc  [expr {$centre - 0.085}] [expr {$y0 + 0.2}] [expr {$centre + 0.085}] [expr {$top - 0.2}]
        rect locali [expr {$centre - 0.085}] [expr {$y0 + 0.12}] [expr {$centre + 0.085}] [expr {$top - 0.12}]
        rect mcon   [expr {$centre - 0.085}] [expr {$y0 + 0.3}] [expr {$centre + 0.085}] [expr {$top - 0.3}]
        rect metal1 [expr {$centre - 0.115}] [expr {$y0 + 0.25}] [expr {$centre + 0.115}] [expr {$top - 0.25}]
    }
    set bus_west [lindex $tap_metal 0]
    set bus_east [expr {$::pitch - $bus_west}]

    # poly spines and contacts, the contacts 0.235 um from the tap (licon.9)
    set spine_west [expr {$tap_inner + 0.055}]
    set spine_east [expr {$west - $spine_space}]
    set contact_x  [expr {$tap_inner + 0.235 + 0.085}]
    set mirror_x   [expr {$::pitch - $contact_x}]

    # outer gap, bottom dummy, gap
    set y [expr {$y0 + $gap}]
    set pieces [list dummy {}]
    foreach row $rows {
        lappend pieces row $row
    }
    lappend pieces dummy {}

    set index -1
    foreach {kind row} $pieces {
        if {$kind eq "dummy"} {
            set y2 [expr {$y + [dummy_height]}]
            set sheet_y1 [expr {$y + $end_band}]
            set sheet_y2 [expr {$sheet_y1 + $dummy_length}]
            set low  [expr {$y + $end_band - 0.055 - 0.085}]
            set high [expr {$y2 - $end_band + 0.055 + 0.085}]
            for {set i 0} {$i < $count} {incr i} {
                stripe [stripe_x $i $count] $y $y2 [list $low 1 $high 1]
            }
            rect poly [expr {$west - $spine_space}] $sheet_y1 [expr {$east + $spine_space}] $sheet_y2
            bus $low $bus_west $bus_east
            bus $high $bus_west $bus_east
            dict lappend result vss $low $bus_west $bus_east $high $bus_west $bus_east

            # sheet on vss through a tab in the spine's place, out to the
            # outer gap, away from the nbias spine
            if {$index < 0} {
                set tab_y [expr {$y - $gap / 2.0}]
                set tab_y1 [expr {$tab_y - 0.165}]
                set tab_y2 $sheet_y2
            } else {
                set tab_y [expr {$y2 + $gap / 2.0}]
                set tab_y1 $sheet_y1
                set tab_y2 [expr {$tab_y + 0.165}]
            }
            foreach {x1 x2 cx} [list $spine_west $spine_east $contact_x \
                    [expr {$::pitch - $spine_east}] [expr {$::pitch - $spine_west}] $mirror_x] {
                rect poly $x1 $tab_y1 $x2 $tab_y2
                poly_contact $cx $tab_y
            }
            bus $tab_y $bus_west $contact_x
            bus $tab_y $mirror_x $bus_east
            set y [expr {$y2 + $gap}]
            continue
        }

        incr index
        set orientation [lindex $row 0]
        set groups [lrange $row 1 end]
        set y2 [expr {$y + [row_height]}]

        # band centres and sheets from the vss end
        set sheets {}
        set bands {}
        if {$orientation eq "up"} {
            set edge [expr {$y + $end_band}]
            lappend bands [expr {$edge - 0.055 - 0.085}]
            for {set level 0} {$level < $levels} {incr level} {
                lappend sheets $edge [expr {$edge + $gate_length}]
                set edge [expr {$edge + $gate_length}]
                if {$level < $levels - 1} {
                    lappend bands [expr {$edge + $inner_band / 2.0}]
                    set edge [expr {$edge + $inner_band}]
                }
            }
            lappend bands [expr {$edge + 0.055 + 0.085}]
            set inward 1
        } else {
            set edge [expr {$y2 - $end_band}]
            lappend bands [expr {$edge + 0.055 + 0.085}]
            for {set level 0} {$level < $levels} {incr level} {
                lappend sheets [expr {$edge - $gate_length}] $edge
                set edge [expr {$edge - $gate_length}]
                if {$level < $levels - 1} {
                    lappend bands [expr {$edge - $inner_band / 2.0}]
                    set edge [expr {$edge - $inner_band}]
                }
            }
            lappend bands [expr {$edge - 0.055 - 0.085}]
            set inward -1
        }
        foreach {s1 s2} $sheets {
            rect poly [expr {$west - $spine_space}] $s1 [expr {$east + $spine_space}] $s2
        }

        # stripes: the vss band always on metal 1, the others through
        # li stubs to their group's track
        set vss_y [lindex $bands 0]
        for {set i 0} {$i < $count} {incr i} {
            set contacts [list $vss_y 1]
            foreach band [lrange $bands 1 end] {
                lappend contacts $band 0
            }
            stripe [stripe_x $i $count] $y $y2 $contacts
        }
        bus $vss_y $bus_west $bus_east
        dict lappend result vss $vss_y $bus_west $bus_east

        # group tracks: the drain's over sheet 5 from its drain edge, each
        # inner band's over the sheet on its drain side
        set order {}
        foreach group $groups {
            if {$group ni $order} {
                lappend order $group
            }
        }
        set wired [list drain [lindex $bands end] [expr {-$inward}]]
        if {$join} {
            for {set band 1} {$band < $levels} {incr band} {
                lappend wired inner$band [lindex $bands $band] $inward
            }
        }
        foreach {name band_y direction} $wired {
            set base [expr {$band_y + $direction * ($name eq "drain" ? 0.14 : $inner_band / 2.0)}]
            set slot 0
            foreach group $order {
                set track_y [expr {$base + $direction * ($track_first + $slot * $track_pitch)}]
                incr slot
                set xs {}
                for {set i 0} {$i < $count} {incr i} {
                    if {[lindex $groups $i] ne $group} {
                        continue
                    }
                    set cx [expr {[stripe_x $i $count] + $stripe_width / 2.0}]
                    lappend xs $cx
                    rect locali [expr {$cx - 0.085}] [expr {min($band_y, $track_y) - 0.085}] \
                        [expr {$cx + 0.085}] [expr {max($band_y, $track_y) + 0.085}]
                    mcon $cx $track_y
                }
                set x1 [expr {[lindex [lsort -real $xs] 0] - 0.145}]
                set x2 [expr {[lindex [lsort -real $xs] end] + 0.145}]
                if {$x2 - $x1 < 0.4} {
                    set x1 [expr {($x1 + $x2) / 2.0 - 0.2}]
                    set x2 [expr {$x1 + 0.4}]
                }
                if {$group eq "vss" && $name eq "drain"} {
                    set x1 $bus_west
                    set x2 $bus_east
                }
                rect metal1 $x1 [expr {$track_y - 0.115}] $x2 [expr {$track_y + 0.115}]
                dict set result "$index $name $group" [list $track_y $x1 $x2]
            }
        }
        set y [expr {$y2 + $gap}]
    }

    # spines from the first row's sheets to the last's, with a contact and
    # an nbias line in every gap that they cross
    set gap_y [expr {$y0 + $gap + [dummy_height] + $gap / 2.0}]
    set last_y [expr {$top - $gap - [dummy_height] - $gap / 2.0}]
    foreach {x1 x2} [list $spine_west $spine_east \
            [expr {$::pitch - $spine_east}] [expr {$::pitch - $spine_west}]] {
        rect poly $x1 [expr {$gap_y - 0.165}] $x2 [expr {$last_y + 0.165}]
    }
    for {set i 0} {$i <= [llength $rows]} {incr i} {
        poly_contact $contact_x $gap_y
        poly_contact $mirror_x $gap_y
        rect metal1 [expr {$contact_x - 0.145}] [expr {$gap_y - 0.15}] [expr {$mirror_x + 0.145}] [expr {$gap_y + 0.15}]
        dict lappend result nbias $gap_y [expr {$contact_x - 0.145}] [expr {$mirror_x + 0.145}]
        set gap_y [expr {$gap_y + [row_height] + $gap}]
    }
    return $result
}
