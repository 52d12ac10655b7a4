# ---------------------------------------------------------------------------
# wells.test    junction edits and figure tables of wells.tcl
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wells wells.tcl]
set cases [file join $root tests cases]
set cells [wells::read_file [file join $cases wells_cells.spice]]

# sum of the areas on one card in a cell's junction lines
proc area_of {cell card} {
    set total 0.0
    foreach line [wells::junction_lines $cell] {
        if {[string match *_$card* $line] && [regexp {area=(\S+)} $line -> area]} {
            set total [expr {$total + $area}]
        }
    }
    return [format %.2f $total]
}

# ---------------------------------------------------------------------------
# Junctions
# ---------------------------------------------------------------------------

test wells-dac-count "24 p-wells and one deep n-well in the DAC" -body {
    set lines [wells::junction_lines current_dac]
    list [llength [lsearch -all $lines *_pw2dn*]] [llength [lsearch -all $lines *_ps2dn*]]
} -result {24 1}

test wells-dac-area "DAC p-well area, four rows of binary wells" -body {
    area_of current_dac pw2dn
} -result 2025.12

test wells-bias-lines "bias wells on the cascode sources, cathodes on vdd" -body {
    lmap line [wells::junction_lines bias] {lrange $line 1 2}
} -result {{diode vdd} {vsink vdd} {prefsink vdd} {vss vdd}}

test wells-unknown-cell "a cell with no planned wells is an error" -body {
    wells::junction_lines level_shifter
} -returnCodes error -result "no junctions planned for level_shifter"

test wells-added-in-cell "junctions go inside bias alone, before its .ends" -body {
    set text [wells::add_junctions $cells bias]
    set bias [string range $text {*}[wells::subcircuit $text bias]]
    set other [string range $text {*}[wells::subcircuit $text level_shifter]]
    list [llength [regexp -all -inline -line {^d\S+ } $bias]] \
        [lindex [split $bias \n] end] [regexp -line {^d} $other]
} -result {4 {.ends bias} 0}

test wells-replaced "a cell's block is replaced by the netlist's" -body {
    set netlist ".subckt bias vdd vss iref nbias\nR1 iref vss 1k\n.ends\n"
    set text [wells::replace_subcircuit $cells bias $netlist]
    list [regexp -line {^XM2 diode} $text] [regexp -line {^R1 iref vss 1k$} $text] \
        [regexp -line {^\.ends level_shifter$} $text]
} -result {0 1 1}

test wells-missing-cell "a deck without the cell is an error" -body {
    wells::replace_subcircuit $cells current_dac $cells
} -returnCodes error -result "no subcircuit current_dac"

test wells-models-before-cells "junction cards come before the cells" -body {
    set deck [wells::add_models "* deck\n.temp 70\n.include cells.spice\n.end\n"]
    expr {[string first _pw2dn.model.spice $deck] < [string first "cells.spice" $deck]
          && [string first ".temp 70" $deck] < [string first _pw2dn.model.spice $deck]}
} -result 1

test wells-models-no-cells "a deck that includes no cells is an error" -body {
    wells::add_models "* deck\n.end\n"
} -returnCodes error -result "the deck includes no cells.spice"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

test wells-figures-known "figures in the order printed" -body {
    wells::read_figures [wells::read_file [file join $cases wells_figures.txt]]
} -result {{error_pct -0.0567729} {error_pct -0.0266217} {vsd_display_code8_vf3.0_v 0.708285} {worst_error_pct -0.0756517}}

test wells-figures-garbled "a garbled figure is an error" -body {
    wells::read_figures [wells::read_file [file join $cases wells_figures_garbled.txt]]
} -returnCodes error -result "unparsed figure line 'error_pct = nan-ish'"

test wells-figures-empty "no figures is an error" -body {
    wells::read_figures "\n"
} -returnCodes error -result "no figures"

test wells-difference-rising "difference is with minus without" -body {
    wells::compare {{settle_us 43.0}} {{settle_us 45.5}}
} -result {{settle_us 43.0 45.5 2.5}}

test wells-difference-falling "and negative the other way round" -body {
    wells::compare {{settle_us 45.5}} {{settle_us 43.0}}
} -result {{settle_us 45.5 43.0 -2.5}}

test wells-figure-missing "a figure missing with the junctions is an error" -body {
    wells::compare {{a 1} {b 2}} {{a 1}}
} -returnCodes error -result "2 figures without junctions, 1 with them"

test wells-figure-renamed "figures must pair by name" -body {
    wells::compare {{a 1} {b 2}} {{a 1} {c 2}}
} -returnCodes error -result "figure b without junctions is c with them"

cleanupTests
