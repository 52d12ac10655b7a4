#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_linearity.tcl    the model's DAC INL and DNL at every code
# ---------------------------------------------------------------------------
# Usage: tclsh model/run_linearity.tcl PARAMETER_FILE OUTPUT

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc fail {message} {
    puts stderr "run_linearity.tcl: $message"
    exit 1
}

source [file join $here simulate.tcl]

proc finite {word} {
    expr {[string is double -strict $word] && ![string match -nocase *nan* $word]
        && ![string match -nocase *inf* $word]}
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh model/run_linearity.tcl PARAMETER_FILE OUTPUT"
    exit 2
}
lassign $argv parameters output
set parameters [file normalize $parameters]
if {![file isfile $parameters] || ![file readable $parameters]} {
    fail "no parameter file $parameters"
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

set text [simulate_model linearity $parameters [file join $root build model linearity[pid]]]

# ---------------------------------------------------------------------------
# Table: every code once, DNL from code 1
# ---------------------------------------------------------------------------

set found {}
foreach line [split $text \n] {
    if {![regexp {^(current|inl|dnl) ([0-9]+) (\S+)$} $line -> kind code value]} {
        continue
    }
    if {![finite $value]} {
        fail "the model printed $kind $code = $value"
    }
    if {[dict exists $found $kind $code]} {
        fail "the model printed $kind $code twice"
    }
    dict set found $kind $code $value
}
set rows {}
for {set code 0} {$code < 64} {incr code} {
    foreach kind {current inl dnl} {
        if {$kind eq "dnl" && $code == 0} {
            continue
        }
        if {![dict exists $found $kind $code]} {
            fail "the model printed no $kind for code $code:\n$text"
        }
    }
    set dnl [expr {$code == 0 ? "-" : [format %.6f [dict get $found dnl $code]]}]
    lappend rows [format "%2d %.6f %.6f %s" $code [dict get $found current $code] \
        [dict get $found inl $code] $dnl]
}
set channel [open $output w]
puts $channel "# code dac_ua inl_lsb dnl_lsb, model with [file tail $parameters]"
puts $channel [join $rows \n]
close $channel
