#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Usage: tclsh flow/run.tcl
# Runs the flow from scratch into build/flow and prints its figures as
# "name = number". A failed flow, a missing report or an unparsed value exits
# non-zero.

namespace eval flow {
    variable corners {slow fast}
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "no report: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Detailed routing's final violation count, from its metrics
proc flow::route_violations {path} {
    set text [read_text $path]
    set matches [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $matches] != 2} {
        error "no single violation count in $path"
    }
    set count [lindex $matches 1]
    if {![string is digit -strict $count]} {
        error "not a count: '$count' in $path"
    }
    return [scan $count %d]
}

# Dict of "CORNER setup|hold" to slack in ns, each exactly once
proc flow::corner_slack {path} {
    variable corners
    set slack {}
    foreach line [split [string trim [read_text $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words corner check value
        if {[llength $words] != 3 || $corner ni $corners || $check ni {setup hold}} {
            error "unparsed line in $path: '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "not a finite slack: '$value' in $path"
        }
        if {[dict exists $slack "$corner $check"]} {
            error "$corner $check slack twice in $path"
        }
        dict set slack "$corner $check" [expr {double($value)}]
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slack "$corner $check"]} {
                error "no $corner $check slack in $path"
            }
        }
    }
    return $slack
}

proc flow::figures {route_json slack_report} {
    variable corners
    set lines [list "route_violations = [route_violations $route_json]"]
    set slack [corner_slack $slack_report]
    foreach corner $corners {
        foreach check {setup hold} {
            lappend lines [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $slack "$corner $check"]]
        }
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

proc flow::run {root} {
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the OpenROAD flow"
    }
    set ::env(TMPDIR) /tmp
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    set begin [clock seconds]
    if {[catch {
        exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work PROJECT_ROOT=$root >$log 2>@1
    }]} {
        puts stderr [exec tail -n 40 $log]
        error "flow failed, see $log"
    }
    puts "flow run time [expr {[clock seconds] - $begin}] s"

    set design sky130hd/test_sequencer/base
    return [figures [file join $work logs $design 5_2_route.json] \
                [file join $work reports $design 6_corner_slack.rpt]]
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {puts [flow::run $root]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
