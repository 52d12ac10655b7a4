#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_model.tcl    compiles and runs the column model's prediction
# ---------------------------------------------------------------------------
# Usage: tclsh model/run_model.tcl PARAMETER_FILE

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set figures {model_iled_code32_ua model_inl_lsb model_dnl_lsb}

proc fail {message} {
    puts stderr "run_model.tcl: $message"
    exit 1
}

source [file join $here simulate.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh model/run_model.tcl PARAMETER_FILE"
    exit 2
}
set parameters [file normalize [lindex $argv 0]]
if {![file isfile $parameters] || ![file readable $parameters]} {
    fail "no parameter file $parameters"
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
# Benches run side by side at every corner, so each run compiles into a
# folder of its own.

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) model_run[pid]]
} else {
    set work [file join $root build model run[pid]]
}
set output [simulate_model predict $parameters $work]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set found {}
foreach line [split $output \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
        continue
    }
    if {$name ni $figures} {
        continue
    }
    if {[dict exists $found $name]} {
        fail "the model printed $name twice"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        fail "the model printed $name = $value"
    }
    dict set found $name $value
}
foreach name $figures {
    if {![dict exists $found $name]} {
        fail "the model printed no $name:\n$output"
    }
    puts "$name = [dict get $found $name]"
}
