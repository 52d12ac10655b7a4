#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# merge_devices.tcl    parallel transistors of an extraction as one
# ---------------------------------------------------------------------------
# Usage: tclsh layout/merge_devices.tcl EXTRACTED MERGED
#
# Magic writes one device for every gate it finds, so a DAC bit of 32 unit
# sinks in series stacks of five extracts as 160 transistors. The stacks of a
# bit are drawn with their inner nodes joined, which makes each stack level
# of a bit one set of parallel devices of the same size. Such a set is
# written here as one device with m equal to its count, and the same count in
# the kit's mult, which scales the mismatch draw as the sum of that many
# devices would. The threshold shift of a corner stays that of one finger,
# as it does in the extraction. Capacitors and everything else pass through
# unchanged.

namespace eval merge {}

# A device line: name, four nets, model, then key=value pairs.
proc merge::parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 7} {
        error "unparsed device line: '$line'"
    }
    lassign $words name drain gate source bulk model
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word' in: '$line'"
        }
        set key [string tolower $key]
        if {![string is double -strict $value]} {
            error "parameter $key is not a number in: '$line'"
        }
        dict set parameters $key [expr {double($value)}]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no $key in: '$line'"
        }
    }
    return [list $name $drain $gate $source $bulk $model $parameters]
}

proc merge::is_transistor {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# Lines of a netlist with continuations joined.
proc merge::read_lines {path} {
    if {![file readable $path]} {
        error "no netlist: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "continuation before any line in $path"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge::format_number {value} {
    return [format %.6g $value]
}

# Merged text of one netlist, with a count of devices in and out.
proc merge::netlist {lines} {
    set output {}
    set groups {}
    set order {}
    set inside 0
    set devices_in 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $trimmed]} {
            if {$inside} {
                error "nested .subckt: '$trimmed'"
            }
            set inside 1
            lappend output $line
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            if {!$inside} {
                error ".ends outside a .subckt"
            }
            foreach key $order {
                lappend output [merged_line [dict get $groups $key]]
            }
            set groups {}
            set order {}
            set inside 0
            lappend output $line
            continue
        }
        if {$inside && [regexp -nocase {^x} $trimmed]} {
            set words [regexp -all -inline {\S+} $trimmed]
            if {[llength $words] >= 6 && [is_transistor [lindex $words 5]]} {
                set device [parse_device $trimmed]
                incr devices_in
                lassign $device name drain gate source bulk model parameters
                set ends [lsort [list $drain $source]]
                set key [list $model $gate $bulk {*}$ends \
                    [format_number [dict get $parameters w]] [format_number [dict get $parameters l]]]
                if {![dict exists $groups $key]} {
                    lappend order $key
                }
                dict lappend groups $key $device
                continue
            }
        }
        lappend output $line
    }
    if {$inside} {
        error "no .ends after the last .subckt"
    }
    if {$devices_in == 0} {
        error "no transistor in the netlist"
    }
    return $output
}

# One device line for a set of equal parallel devices.
proc merge::merged_line {devices} {
    set count 0
    set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach device $devices {
        set parameters [lindex $device 6]
        set copies 1
        foreach key {m mult} {
            if {[dict exists $parameters $key]} {
                set copies [expr {int(round([dict get $parameters $key]))}]
            }
        }
        incr count $copies
        foreach key {ad as pd ps} {
            if {[dict exists $parameters $key]} {
                dict set sums $key [expr {[dict get $sums $key] + $copies * [dict get $parameters $key]}]
            }
        }
    }
    lassign [lindex $devices 0] name drain gate source bulk model parameters
    set words [list $name $drain $gate $source $bulk $model]
    foreach key {ad pd as ps} {
        lappend words "$key=[format_number [expr {[dict get $sums $key] / $count}]]"
    }
    lappend words "w=[format_number [dict get $parameters w]]" "l=[format_number [dict get $parameters l]]"
    if {$count > 1} {
        lappend words "mult=$count" "m=$count"
    }
    return [join $words " "]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "merge_devices.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_devices.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv source target
    if {[catch {merge::netlist [merge::read_lines $source]} output]} {
        puts stderr "merge_devices.tcl: $output"
        exit 1
    }
    set channel [open $target w]
    puts $channel "* [file tail $target]: written by layout/merge_devices.tcl from [file tail $source]"
    puts $channel [join $output \n]
    close $channel
}
