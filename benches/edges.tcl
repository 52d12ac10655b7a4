#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# edges.tcl    copier error against row-strobe edge time
# ---------------------------------------------------------------------------

namespace eval edges {
    variable edges   {1 5 10 20 50}
    variable corners {tt ss ff sf fs}
    variable rows    {copier_code8 copier_code63 copier_code1}
    variable locked  {copier_code8 copier_code63}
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
    variable rows
    variable low
    variable high
    set header {"Edge (ns)" Corner}
    foreach row $rows {
        regexp {code([0-9]+)$} $row -> code
        lappend header "Code $code error (%)" "Code $code within"
    }
    set lines {}
    foreach edge $edges {
        foreach corner $corners {
            set cells [list $edge $corner]
            foreach row $rows {
                set key [list $corner $edge]
                if {[dict exists $values $key $row]} {
                    set value [dict get $values $key $row]
                    lappend cells [format %.3f $value]
                    lappend cells [expr {$value >= $low && $value <= $high ? "yes" : "no"}]
                } else {
                    lappend cells "no value" "no (run failed)"
                }
            }
            lappend lines $cells
        }
    }

    # columns padded to their widest cell
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach cells $lines {
        set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
    }
    set text {}
    foreach cells [list $header {} {*}$lines] {
        if {![llength $cells]} {
            lappend text "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
            continue
        }
        lappend text "| [join [lmap width $widths cell $cells {format %-*s $width $cell}] { | }] |"
    }
    return [join $text \n]
}

# largest edge time up to which every corner gave each of the rows within
# the limits
proc edges::largest_passing {values rows} {
    variable edges
    variable corners
    variable low
    variable high
    set largest {}
    foreach edge $edges {
        foreach corner $corners {
            foreach row $rows {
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

proc edges::verdict {largest what} {
    if {$largest eq {}} {
        return "No edge time keeps $what within -3 to 3 % at every corner."
    }
    return "The largest edge time up to which $what stays within -3 to 3 % at every corner is $largest ns."
}

# words of a paragraph in lines of at most 76 characters
proc edges::wrap {text} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc edges::document {values command date} {
    variable locked
    set verdict [verdict [largest_passing $values $locked] "the error at codes 8 and 63"]
    set verdict_code1 [verdict [largest_passing $values copier_code1] "the error at code 1"]
    return [string cat \
"# Copier error against row-strobe edge time

The gate switch's channel charge splits evenly between the held gate and col
only with fast edges, which is the condition under which the half-size dummy
cancels it. The row driver model gives every strobe the same edge time, and
prog_dummy starts to fall 4 ns after prog_gate_b has reached vdd, whatever
the edge time. The edge time is the copier bench's parameter row_edge, which
each run below sets with signoff sim's --at. Every latch write is 250 ns
wide, and in each slot a second row on the same column lines is written at
the end of the early write window and at the start of the late one, as in
sign-off. Sign-off runs the bench with 10 ns edges, the datasheet's limit.

## 1. Results

The following table gives the copier error at codes 8, 63 and 1 for each
edge time and corner, against the limits of -3 to 3 % (the specification's
rows at codes 8 and 63, the project's own row at code 1). Every figure comes
from the pixel's extracted layout, with the column edge (bias, DAC,
precharge buffer, level shifters and conveyor) simulated from its
schematics, which is why signoff labels its values as schematic. The table
was written by `make edges` on $date, which ran

    $command

" [table $values] "

[wrap "$verdict $verdict_code1"]
"]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "edges.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set out build/edges
    set jobs [expr {[llength $argv] ? [lindex $argv 0] : 3}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "usage: edges.tcl ?JOBS?"
        exit 2
    }
    set command [list signoff sim signoff/column.toml copier \
        --corner [join $edges::corners ,] \
        --at row_edge=[join [lmap edge $edges::edges {string cat $edge n}] ,] \
        --samples 0 -j $jobs --out $out]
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
