#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# wells.tcl    benches with the isolated-well junctions, outside sign-off
# ---------------------------------------------------------------------------
# Usage: tclsh wells/wells.tcl              every bench at every corner
#        tclsh wells/wells.tcl one BENCH CORNER
# signoff sim runs each bench as it stands and writes its deck. A copy of
# that deck then runs in ngspice with the leakage of the isolated wells'
# junctions added to the extracted DAC and bias, on the kit's own ngspice
# cards, and both sets of figures are printed.

namespace eval wells {
    variable benches {monitor settling startup copier}
    variable corners {tt ss ff sf fs}
    variable parallel 3
    variable folder build/wells
    variable script [file normalize [info script]]

    # the layout scripts write the wells they draw here, one file a cell
    variable tables build/layout
}

# ---------------------------------------------------------------------------
# Netlists with the junctions
# ---------------------------------------------------------------------------

proc wells::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wells::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Wells of a drawn cell as {anode card area perimeter}, from the table its
# layout script writes: "NET AREA PERIMETER" for each isolated p-well and
# "deep_nwell AREA PERIMETER" for the deep n-well, in um^2 and um.
proc wells::junctions {cell} {
    variable tables
    set path [file join $tables $cell.wells]
    if {![file readable $path]} {
        error "no well table $path"
    }
    set found {}
    set deep 0
    foreach line [split [string trim [read_file $path]] \n] {
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $line -> net area perimeter]
            || ![string is double -strict $area] || ![string is double -strict $perimeter]
            || $area <= 0 || $perimeter <= 0} {
            error "unparsed line in $path: '$line'"
        }
        if {$net eq "deep_nwell"} {
            incr deep
            lappend found [list vss ps2dn $area $perimeter]
        } else {
            lappend found [list $net pw2dn $area $perimeter]
        }
    }
    if {$deep != 1 || [llength $found] < 2} {
        error "$path needs one deep n-well and its p-wells"
    }
    return $found
}

# Every deep n-well is tied to vdd, so each junction's cathode is vdd.
proc wells::junction_lines {cell} {
    set lines {}
    set index 0
    foreach junction [junctions $cell] {
        lassign $junction anode card area perimeter
        set name [expr {$card eq "ps2dn" ? "ddeep_well" : "dwell[incr index]"}]
        lappend lines "$name $anode vdd sky130_fd_pr__model__parasitic__diode_$card area=$area pj=$perimeter"
    }
    return $lines
}

# the subcircuit CELL of TEXT, from its .subckt line to its .ends
proc wells::subcircuit {text cell} {
    if {![regexp -line -indices "^\\.subckt $cell\\s.*$" $text start]} {
        error "no subcircuit $cell"
    }
    set from [lindex $start 0]
    if {![regexp -line -indices -start $from {^\.ends\M.*$} $text end]} {
        error "subcircuit $cell has no .ends"
    }
    return [list $from [lindex $end 1]]
}

# TEXT's subcircuit CELL with its junctions added before .ends
proc wells::add_junctions {text cell} {
    lassign [subcircuit $text $cell] from to
    set block [string range $text $from $to]
    set ends [string last \n $block]
    set body [string range $block 0 $ends]
    set last [string range $block [expr {$ends + 1}] end]
    set block "$body* isolated-well junctions\n[join [junction_lines $cell] \n]\n$last"
    return [string replace $text $from $to $block]
}

# TEXT with its subcircuit CELL replaced by the one in NETLIST
proc wells::replace_subcircuit {text cell netlist} {
    lassign [subcircuit $text $cell] from to
    lassign [subcircuit $netlist $cell] start end
    return [string replace $text $from $to [string range $netlist $start $end]]
}

# The extraction already holds the wells' junction capacitance, so the kit's
# ngspice cards add their leakage alone: their capacitance multipliers are 0.
proc wells::model_lines {} {
    set cards $::env(PDK_ROOT)/sky130A/libs.tech/ngspice/parasitics
    set prefix sky130_fd_pr__model__parasitic__diode
    return [list \
        "* leakage of the isolated-well junctions on the kit's ngspice cards" \
        ".include $cards/${prefix}_pw2dn.model.spice" \
        ".include $cards/${prefix}_ps2dn.model.spice" \
        ".param ${prefix}_pw2dn__ajunction_mult=0" \
        ".param ${prefix}_pw2dn__pjunction_mult=0" \
        ".param ${prefix}_ps2dn__ajunction_mult=0" \
        ".param ${prefix}_ps2dn__pjunction_mult=0"]
}

# the deck with the models of the junctions before its cells
proc wells::add_models {deck} {
    if {![regexp -line -indices {^\.include cells\.spice$} $deck found]} {
        error "the deck includes no cells.spice"
    }
    return [string replace $deck {*}$found "[join [model_lines] \n]\n.include cells.spice"]
}

proc wells::write_netlists {} {
    variable folder
    file mkdir $folder
    foreach cell {current_dac bias} {
        set text [read_file build/pex/$cell.spice]
        write_file [file join $folder $cell.spice] [add_junctions $text $cell]
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# list of {name value} in the order printed; anything else is an error
proc wells::read_figures {text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([\w.]+) = (\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "unparsed figure line '$line'"
        }
        lappend figures [list $name $value]
    }
    if {![llength $figures]} {
        error "no figures"
    }
    return $figures
}

# rows {name without with difference}, names paired in order
proc wells::compare {without with} {
    if {[llength $without] != [llength $with]} {
        error "[llength $without] figures without junctions, [llength $with] with them"
    }
    set rows {}
    foreach plain $without junction $with {
        lassign $plain name before
        lassign $junction other after
        if {$name ne $other} {
            error "figure $name without junctions is $other with them"
        }
        lappend rows [list $name $before $after [expr {$after - $before}]]
    }
    return $rows
}

proc wells::bench_figures {bench run} {
    set input [file join $run [expr {$bench eq "startup" ? "startup.data" : "measured.txt"}]]
    return [read_figures [exec tclsh benches/figures.tcl $bench $input]]
}

# ---------------------------------------------------------------------------
# One bench at one corner
# ---------------------------------------------------------------------------

proc wells::fail {message} {
    puts stderr $message
    exit 1
}

proc wells::one {bench corner} {
    variable folder
    set out [file join $folder runs ${bench}_$corner]
    set log $out.log

    # as it stands, through the sign-off's own run
    file mkdir [file dirname $out]
    if {[catch {exec signoff sim signoff/column.toml $bench --corner $corner --samples 0 -j 1 --out $out >& $log}]} {
        fail "$bench $corner: signoff sim failed, see $log"
    }
    set runs [glob -nocomplain -type d [file join $out spec $bench *]]
    if {[llength $runs] != 1} {
        fail "$bench $corner: [llength $runs] run folders in $out"
    }
    set plain [lindex $runs 0]

    # the same deck with the junctions
    set run [file join $out junctions]
    file delete -force $run
    file mkdir $run
    write_file [file join $run run.sp] [add_models [read_file [file join $plain run.sp]]]
    set cells [read_file [file join $plain cells.spice]]
    foreach cell {current_dac bias} {
        set cells [replace_subcircuit $cells $cell [read_file [file join $folder $cell.spice]]]
    }
    write_file [file join $run cells.spice] $cells

    set ::env(SPICE_USERINIT_DIR) [file normalize [file join $out spice]]
    set status [catch {exec sh -c "cd $run && ngspice -b run.sp >run.log 2>&1"}]
    set messages [regexp -all -inline -line {^.*(?:Timestep too small|aborted|Error|error:|failed!).*$} \
        [read_file [file join $run run.log]]]
    if {$status || [llength $messages]} {
        fail "$bench $corner: ngspice failed with the junctions: [lindex $messages 0] (see $run/run.log)"
    }

    if {[catch {compare [bench_figures $bench $plain] [bench_figures $bench $run]} rows]} {
        fail "$bench $corner: $rows"
    }
    set lines {}
    foreach row $rows {
        lappend lines [join [list $bench $corner {*}$row] \t]
    }
    write_file $out.txt "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Every bench at every corner
# ---------------------------------------------------------------------------

proc wells::all {} {
    variable benches
    variable corners
    variable parallel
    variable folder
    variable script
    write_netlists

    set queue {}
    foreach bench $benches {
        foreach corner $corners {
            lappend queue [list $bench $corner]
            file delete -force [file join $folder runs ${bench}_$corner.txt]
        }
    }
    set ::running 0
    set ::failed {}
    while {[llength $queue] || $::running} {
        while {$::running < $parallel && [llength $queue]} {
            set queue [lassign $queue job]
            set channel [open "|tclsh $script one $job 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list wells::finished $channel $job]
            incr ::running
        }
        vwait ::running
    }

    # table of every run, failures too
    puts [format "%-8s %-6s %-28s %14s %14s %14s" Bench Corner Figure Without With Difference]
    foreach bench $benches {
        foreach corner $corners {
            set path [file join $folder runs ${bench}_$corner.txt]
            if {![file exists $path]} {
                puts [format "%-8s %-6s %s" $bench $corner "no figures (run failed)"]
                continue
            }
            foreach line [split [string trim [read_file $path]] \n] {
                lassign [split $line \t] - - name before after difference
                puts [format "%-8s %-6s %-28s %14.6g %14.6g %14.3g" $bench $corner $name $before $after $difference]
            }
        }
    }
    if {[llength $::failed]} {
        puts stderr "failed: [join $::failed {, }]"
        exit 1
    }
}

proc wells::finished {channel job} {
    set text [read $channel]
    if {$text ne ""} {
        puts -nonewline $text
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend ::failed [join $job " "]
    }
    incr ::running -1
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "wells.tcl"} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    switch -- [lindex $argv 0] {
        "" {
            wells::all
        }
        one {
            if {[llength $argv] != 3} {
                puts stderr "usage: wells.tcl one BENCH CORNER"
                exit 2
            }
            if {![file exists build/wells/bias.spice]} {
                wells::write_netlists
            }
            wells::one {*}[lrange $argv 1 2]
        }
        default {
            puts stderr "usage: wells.tcl \[one BENCH CORNER\]"
            exit 2
        }
    }
}
