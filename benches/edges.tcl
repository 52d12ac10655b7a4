#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# edges.tcl    copier error against row-strobe edge time
# ---------------------------------------------------------------------------

namespace eval edges {
    variable edges   {1 5 10 20}
    variable corners {tt ss ff sf fs}
    variable low     -3.0
    variable high    3.0
}

# ---------------------------------------------------------------------------
# Results of the sweep
# ---------------------------------------------------------------------------

# dict of "CORNER EDGE_NS" -> dict of row -> value, from signoff's values.csv
proc edges::read_values {path} {
    set found {}
    if {![file readable $path]} {
        return $found
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path"
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {![regexp {^(\S+) row_edge=([0-9.]+)n$} $where -> corner edge]} {
            error "unexpected place '$where' in $path"
        }
        if {![string is double -strict $value]} {
            error "not a number for $row at $where: '$value'"
        }
        dict set found [list $corner [expr {$edge + 0}]] $row $value
    }
    return $found
}

# one line a case, with "no value" where a run gave none
proc edges::table {values} {
    variable edges
    variable corners
    variable low
    variable high
    set header {"Edge (ns)" Corner "Code 8 error (%)" "Code 8 within" "Code 63 error (%)" "Code 63 within"}
    set rows {}
    foreach edge $edges {
        foreach corner $corners {
            set cells [list $edge $corner]
            foreach row {copier_code8 copier_code63} {
                set key [list $corner $edge]
                if {[dict exists $values $key $row]} {
                    set value [dict get $values $key $row]
                    lappend cells [format %.3f $value]
                    lappend cells [expr {$value >= $low && $value <= $high ? "yes" : "no"}]
                } else {
                    lappend cells "no value" "no (run failed)"
                }
            }
            lappend rows $cells
        }
    }

    # columns padded to their widest cell
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach cells $rows {
        set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
    }
    set lines {}
    foreach cells [list $header {} {*}$rows] {
        if {![llength $cells]} {
            lappend lines "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
            continue
        }
        lappend lines "| [join [lmap width $widths cell $cells {format %-*s $width $cell}] { | }] |"
    }
    return [join $lines \n]
}

# largest edge time at which every corner gave both errors within the row
proc edges::largest_passing {values} {
    variable edges
    variable corners
    variable low
    variable high
    set largest {}
    foreach edge $edges {
        foreach corner $corners {
            foreach row {copier_code8 copier_code63} {
                set key [list $corner $edge]
                if {![dict exists $values $key $row]} {
                    return $largest
                }
                set value [dict get $values $key $row]
                if {$value < $low || $value > $high} {
                    return $largest
                }
            }
        }
        set largest $edge
    }
    return $largest
}

# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

proc edges::document {values command date} {
    set largest [largest_passing $values]
    if {$largest eq {}} {
        set verdict "No edge time kept both errors within the row at every corner."
    } else {
        set verdict "The largest edge time at which both errors are within the row at every\ncorner is $largest ns."
    }
    return [string cat \
"# Copier error against row-strobe edge time

The gate switch's channel charge splits evenly between the held gate and col
only with fast edges, which is the condition under which the half-size dummy
cancels it. The row driver model gives every strobe the same edge time, and
prog_dummy starts to fall 4 ns after prog_gate_b has reached vdd, whatever
the edge time. The edge time is the copier bench's parameter row_edge, which
each run below sets with signoff sim's --at. Sign-off runs the bench with
1 ns edges.

## 1. Results

The following table gives the copier error at codes 8 and 63 for each edge
time and corner, against the row of -3 to 3 %. Every figure comes from the
schematic. The table was written by `make edges` on $date, which ran

    $command

" [table $values] "

$verdict
"]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "edges.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set out build/edges
    set command [list signoff sim signoff/column.toml copier \
        --corner [join $edges::corners ,] \
        --at row_edge=[join [lmap edge $edges::edges {string cat $edge n}] ,] \
        -j 3 --out $out]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    # failed cases are kept in the table, so the exit status is not fatal
    file mkdir build
    set status [catch {exec {*}$command >& build/edges.log} message]
    if {$status} {
        puts stderr "signoff sim reported failures, see build/edges.log"
    }

    set values [edges::read_values [file join $out spec values.csv]]
    if {![dict size $values]} {
        puts stderr "no copier figures in $out, see build/edges.log"
        exit 1
    }
    set channel [open doc/edges.md w]
    puts -nonewline $channel [edges::document $values [join $command] $date]
    close $channel
    puts "wrote doc/edges.md"
}
