# ---------------------------------------------------------------------------
# wells.test    junction edits and figure tables of wells.tcl
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wells wells.tcl]
set cases [file join $root tests cases]
set cells [wells::read_file [file join $cases wells_cells.spice]]

set tables [file join [temporaryDirectory] well_tables]
file mkdir $tables
foreach cell {current_dac bias} {
    file copy -force [file join $cases wells_$cell.wells] [file join $tables $cell.wells]
}
set wells::tables $tables

proc table {text} {
    global tables
    set channel [open [file join $tables current_dac.wells] w]
    puts -nonewline $channel $text
    close $channel
}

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

test wells-dac-count "one junction a p-well and one for the deep n-well" -body {
    set lines [wells::junction_lines current_dac]
    list [llength [lsearch -all $lines *_pw2dn*]] [llength [lsearch -all $lines *_ps2dn*]]
} -result {3 1}

test wells-dac-area "p-well areas from the layout's table" -body {
    list [area_of current_dac pw2dn] [area_of current_dac ps2dn]
} -result {67.50 900.00}

test wells-bias-lines "bias wells on the cascode sources, cathodes on vdd, substrate under the deep n-well" -body {
    lmap line [wells::junction_lines bias] {lrange $line 1 2}
} -result {{diode vdd} {vsink vdd} {prefsink vdd} {vss vdd}}

test wells-no-table "a cell with no well table is an error" -body {
    wells::junction_lines level_shifter
} -returnCodes error -match glob -result "no well table *level_shifter.wells"

test wells-garbled-table "a garbled area is an error" -body {
    table "casc\[0\] 20.5x 18.2\ndeep_nwell 900 120\n"
    wells::junction_lines current_dac
} -cleanup {
    file copy -force [file join $cases wells_current_dac.wells] [file join $tables current_dac.wells]
} -returnCodes error -match glob -result "unparsed line in *: 'casc?0? 20.5x 18.2'"

test wells-no-deep-well "a table without its deep n-well is an error" -body {
    table "casc\[0\] 20.5 18.2\ncasc\[1\] 27.0 21.0\n"
    wells::junction_lines current_dac
} -cleanup {
    file copy -force [file join $cases wells_current_dac.wells] [file join $tables current_dac.wells]
} -returnCodes error -match glob -result "*needs one deep n-well and its p-wells"

test wells-models-leakage "the cards add no capacitance of their own" -body {
    llength [lsearch -all [wells::model_lines] *_mult=0]
} -result 4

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
