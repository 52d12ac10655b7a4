#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sequencer.tcl    sequencer bench and reset test in Icarus
# ---------------------------------------------------------------------------
# Usage: tclsh benches/sequencer.tcl ?-sequencer FILE? ?-parameters FILE?

set root [file dirname [file dirname [file normalize [info script]]]]

set options [dict create \
    -sequencer  [file join $root rtl test_sequencer.sv] \
    -parameters [file join $root benches sequencer_parameters.txt]]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh benches/sequencer.tcl ?-sequencer FILE? ?-parameters FILE?"
    exit 2
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "sequencer.tcl: unknown option $name"
        exit 2
    }
    dict set options $name [file normalize $value]
}
set sequencer  [dict get $options -sequencer]
set parameters [dict get $options -parameters]

proc fail {message} {
    global work keep
    if {[info exists work] && !$keep} {
        file delete -force $work
    }
    puts stderr "sequencer.tcl: $message"
    exit 1
}

foreach path [list $sequencer $parameters] {
    if {![file isfile $path]} {
        fail "no file $path"
    }
}

# ---------------------------------------------------------------------------
# Compile, run and read one figure
# ---------------------------------------------------------------------------

# Outside signoff each run gets a folder of its own, removed at the end.
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) icarus]
    set keep 1
} else {
    set work [file join $root build sequencer run[pid]]
    set keep 0
}
file mkdir $work

proc simulate {name sources figure {plusargs {}}} {
    global work
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "$name does not compile:\n$message"
    }
    set log [file join $work $name.log]
    set status [catch {exec vvp -n $image {*}$plusargs >$log 2>@1} message]
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {$status} {
        fail "$name failed to run:\n$output$message"
    }
    set found [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $found] != 2} {
        fail "$name printed no single $figure:\n$output"
    }
    foreach line [split $output \n] {
        if {[string match FAIL* $line] || [string match "unknown after reset*" $line]} {
            puts $line
        }
    }
    return [lindex $found 1]
}

set failures [simulate check \
    [list [file join $root model column.sv] $sequencer [file join $root benches sequencer_check.sv]] \
    failures [list +parameters=$parameters]]
set unknown [simulate reset \
    [list $sequencer [file join $root benches sequencer_reset.sv]] unknown_outputs]

if {!$keep} {
    file delete -force $work
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
