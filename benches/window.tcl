#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# window.tcl    write window of a row slot from the window bench
# ---------------------------------------------------------------------------

namespace eval window {
    variable corners   {tt ss ff sf fs}
    variable codes     {1 8}
    variable points    {0.6 2.5 2.8 2.9 3.0 3.1 5 8 11 13.5 13.55 13.575 13.6 14.6}
    variable reference 100

    # added error allowed at code 1, in %
    variable budget 0.3

    # write timing in us: data leads the pulse by the gap (the deck's lead),
    # and a 250 ns pulse with 10 ns edges is low again 260 ns after it starts
    variable gap     0.05
    variable pulse   0.26
    variable slot    15.0
    variable release 14.01

    # settling checks: the LED's drift between its two windows, in %
    variable drift_limit 0.03
    variable fields {code write_at idac iled_early iled_late data_rise data_b_fall
        data_fall data_b_rise other_before other_after own_after}
}

proc window::number {word} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word]
        || [string match -nocase *inf* $word]} {
        error "not a finite number: '$word'"
    }
    return [expr {double($word)}]
}

# write time in us as a key, so that 3.0 and 3 name the same point
proc window::key {time} {
    return [format %g [number $time]]
}

# ---------------------------------------------------------------------------
# Runs of the sweep
# ---------------------------------------------------------------------------

# corner, code and write time (us) from a run folder's name
proc window::run_case {name} {
    if {![regexp {^([a-z]+)_code_([0-9.]+)_write_at_([0-9.]+)u$} $name -> corner code time]} {
        error "run folder '$name' is not a window run"
    }
    return [list $corner [expr {int(round([number $code]))}] [key $time]]
}

# dict of the record's fields, or {} for a run that measured nothing or
# stopped short of its last measure
proc window::read_run {path} {
    variable fields
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "bench window"} {
        error "$path is not from bench window"
    }
    set found {}
    set records 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "window" || [incr records] > 1} {
            error "unparsed line in $path: '$line'"
        }
        set found [lmap word [lrange $words 1 end] {number $word}]
    }
    if {[llength $found] > [llength $fields]} {
        error "window record in $path has [llength $found] values, not [llength $fields]"
    }
    if {[llength $found] < [llength $fields]} {
        return {}
    }
    set record {}
    foreach field $fields value $found {
        dict set record $field $value
    }
    return $record
}

# Verdict on one run: {error_pct drift_pct data_ns} or {failed REASON}.
# The write must have flipped the other row's latch (and the reference must
# not), pixel a must be enabled, data must settle within the gap and the LED
# within its two windows.
proc window::judge {record corner code time} {
    variable reference
    variable gap
    variable drift_limit
    if {![dict size $record]} {
        return [list failed "no complete record"]
    }
    if {int(round([dict get $record code])) != $code
        || abs([dict get $record write_at] * 1e6 - $time) > 1e-6} {
        error "record of code [dict get $record code] at [dict get $record write_at] s in the run of code $code at $time us"
    }
    set written [expr {$time != [key $reference]}]
    set before [dict get $record other_before]
    set after [dict get $record other_after]
    if {$before > 0.1 || ($written && $after < 0.9) || (!$written && $after > 0.1)} {
        return [list failed "other row's latch not as written"]
    }
    if {[dict get $record own_after] < 0.9} {
        return [list failed "pixel a not enabled"]
    }
    set data 0.0
    foreach edge {data_rise data_b_fall data_fall data_b_rise} {
        set data [expr {max($data, [dict get $record $edge])}]
    }
    if {$data >= $gap * 1e-6} {
        return [list failed "data slower than the gap"]
    }
    set idac [dict get $record idac]
    set late [dict get $record iled_late]
    if {$idac <= 0 || $late <= 0} {
        return [list failed "current not positive"]
    }
    set error [expr {100.0 * ($late - $idac) / $idac}]
    set drift [expr {100.0 * ($late - [dict get $record iled_early]) / $late}]
    if {abs($drift) > $drift_limit} {
        return [list failed "LED current not settled"]
    }
    return [list $error $drift [expr {$data * 1e9}]]
}

# Every case of the sweep from the run folders under FOLDER, as lines of the
# error table. A case without a run is a failed case.
proc window::collect {folder} {
    variable corners
    variable codes
    variable points
    variable reference
    if {![file isdirectory $folder]} {
        error "no runs in $folder"
    }
    set runs {}
    foreach path [glob -nocomplain -type d -directory $folder *] {
        set case [run_case [file tail $path]]
        if {[dict exists $runs $case]} {
            error "two runs of case $case in $folder"
        }
        dict set runs $case $path
    }
    if {![dict size $runs]} {
        error "no runs in $folder"
    }

    set lines {}
    foreach corner $corners {
        foreach code $codes {
            foreach time [list {*}$points $reference] {
                set case [list $corner $code [key $time]]
                if {[dict exists $runs $case]} {
                    set record [read_run [file join [dict get $runs $case] measured.txt]]
                    set verdict [judge $record {*}$case]
                    dict unset runs $case
                } else {
                    set verdict [list failed "no run"]
                }
                lappend lines [list {*}$case {*}$verdict]
            }
        }
    }
    if {[dict size $runs]} {
        error "runs outside the sweep in $folder: [dict keys $runs]"
    }
    return $lines
}

proc window::write_table {path lines} {
    set channel [open $path w]
    puts $channel "# corner code write_at_us error_pct drift_pct data_ns, or corner code write_at_us failed reason"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Error table
# ---------------------------------------------------------------------------

# dict of {corner code write_at} -> {error drift data} or {failed reason}
proc window::read_table {path} {
    if {![file readable $path]} {
        error "no error table: $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set table {}
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "unparsed line in $path: '$line'"
        }
        lassign $line corner code time
        if {![regexp {^[a-z]+$} $corner] || [llength $line] < 4} {
            error "unparsed line in $path: '$line'"
        }
        set case [list $corner [expr {int([number $code])}] [key $time]]
        if {[dict exists $table $case]} {
            error "case $case twice in $path"
        }
        if {[lindex $line 3] eq "failed"} {
            dict set table $case [list failed [lrange $line 4 end]]
        } elseif {[llength $line] == 6} {
            dict set table $case [lmap word [lrange $line 3 5] {number $word}]
        } else {
            error "unparsed line in $path: '$line'"
        }
    }
    if {![dict size $table]} {
        error "no cases in $path"
    }
    return $table
}

proc window::failed {verdict} {
    return [expr {[lindex $verdict 0] eq "failed"}]
}

# dict of {corner code write_at} -> added error in %, or "failed" where the
# run or the reference of its corner and code failed
proc window::added {table} {
    variable corners
    variable codes
    variable points
    variable reference
    set added {}
    foreach corner $corners {
        foreach code $codes {
            set base [list $corner $code [key $reference]]
            set zero {}
            if {[dict exists $table $base] && ![failed [dict get $table $base]]} {
                set zero [lindex [dict get $table $base] 0]
            }
            foreach time $points {
                set case [list $corner $code [key $time]]
                if {$zero eq {} || ![dict exists $table $case] || [failed [dict get $table $case]]} {
                    dict set added $case failed
                } else {
                    dict set added $case [expr {[lindex [dict get $table $case] 0] - $zero}]
                }
            }
        }
    }
    return $added
}

proc window::within {added case} {
    variable budget
    if {![dict exists $added $case]} {
        return 0
    }
    set value [dict get $added $case]
    return [expr {$value ne "failed" && abs($value) <= $budget}]
}

# Edges of the window at code 1 over CORNERS: the latest write end (us) of
# the first part and the earliest write start of the second. The first part
# runs from the slot's start up to the first point at which any corner is
# outside the budget or failed, the second back from the slot's end. {} where
# the first or last point is already outside. Write times are pulse starts.
proc window::edges {added corners} {
    variable points
    set times [lsort -real $points]
    set passing {}
    foreach time $times {
        set ok 1
        foreach corner $corners {
            if {![within $added [list $corner 1 [key $time]]]} {
                set ok 0
            }
        }
        lappend passing $ok
    }
    set first [lsearch -exact $passing 0]
    if {$first < 0} {
        error "every swept write is within the budget, so the window has no edge"
    }
    set last [expr {[llength $passing] - 1 - [lsearch -exact [lreverse $passing] 0]}]
    return [edges_around $times [expr {$first - 1}] [expr {$last + 1}]]
}

# Window edges {end start} from swept write starts: the end of the write at
# index below and the start of the write at index above, {} where the index
# lies outside the sweep
proc window::edges_around {times below above} {
    variable pulse
    set end {}
    if {$below >= 0} {
        set end [key [expr {[lindex $times $below] + $pulse}]]
    }
    set start {}
    if {$above < [llength $times]} {
        set start [lindex $times $above]
    }
    return [list $end $start]
}

# Writes of other rows in each part, {first second}, beside the row's own
# dark write first in the slot and its first bit after release. A write takes
# the gap for its data and then its pulse.
proc window::writes {end start} {
    variable gap
    variable pulse
    variable slot
    variable release
    set cycle [expr {$gap + $pulse}]
    set first 0
    if {$end ne {}} {
        set first [expr {max(int(floor($end / $cycle + 1e-9)) - 1, 0)}]
    }
    set second 0
    if {$start ne {}} {
        set from [expr {$start - $gap}]
        set count [expr {int(floor(($slot - $from) / $cycle + 1e-9))}]
        if {$count < 1 || $from + $gap + ($count - 1) * $cycle < $release} {
            error "the first bit does not fit after release in a window from $start us"
        }
        set second [expr {$count - 1}]
    }
    return [list $first $second]
}

# The window one swept point narrower at each end, {} where a part would
# then be empty
proc window::narrower {end start} {
    variable points
    variable pulse
    set times [lmap time [lsort -real $points] {key $time}]
    set last [lsearch -exact $times [key [expr {$end - $pulse}]]]
    set first [lsearch -exact $times [key $start]]
    if {$last < 0 || $first < 0} {
        error "window edges $end and $start are not swept points"
    }
    return [edges_around $times [expr {$last - 1}] [expr {$first + 1}]]
}

# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

proc window::markdown {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach cells $rows {
        set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
    }
    set lines {}
    lappend lines "| [join [lmap width $widths cell $header {format %-*s $width $cell}] { | }] |"
    lappend lines "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
    foreach cells $rows {
        lappend lines "| [join [lmap width $widths cell $cells {format %-*s $width $cell}] { | }] |"
    }
    return [join $lines \n]
}

proc window::us {time} {
    if {$time eq {}} {
        return "none"
    }
    return [format %.3f $time]
}

# added error against write time at one code, a column a corner
proc window::added_table {added code} {
    variable corners
    variable points
    variable pulse
    set rows {}
    foreach time [lsort -real $points] {
        set cells [list [format %.3f $time] [format %.3f [expr {$time + $pulse}]]]
        foreach corner $corners {
            set value [dict get $added [list $corner $code [key $time]]]
            if {$value ne "failed"} {
                set value [format %+.3f $value]
            }
            lappend cells $value
        }
        lappend rows $cells
    }
    return [markdown [list "Write start (us)" "Write end (us)" {*}$corners] $rows]
}

# copier error without a write, LED drift and slowest data edge
proc window::reference_table {table} {
    variable corners
    variable codes
    variable points
    variable reference
    set rows {}
    foreach corner $corners {
        foreach code $codes {
            set verdict [dict get $table [list $corner $code [key $reference]]]
            if {[failed $verdict]} {
                set cells [list $corner $code failed -]
            } else {
                lassign $verdict error drift
                set cells [list $corner $code [format %+.3f $error] [format %+.4f $drift]]
            }
            set slowest {}
            foreach time [list {*}$points $reference] {
                set verdict [dict get $table [list $corner $code [key $time]]]
                if {![failed $verdict]} {
                    set slowest [expr {$slowest eq {} ? [lindex $verdict 2] : max($slowest, [lindex $verdict 2])}]
                }
            }
            if {$slowest eq {}} {
                lappend cells -
            } else {
                lappend cells [format %.2f $slowest]
            }
            lappend rows $cells
        }
    }
    return [markdown {Corner Code "Copier error (%)" "LED drift (%)" "Slowest data edge (ns)"} $rows]
}

proc window::window_table {added} {
    variable corners
    set rows {}
    foreach group [list {*}[lmap corner $corners {list $corner}] $corners] {
        lassign [edges $added $group] end start
        lassign [writes $end $start] first second
        set name [expr {[llength $group] == 1 ? $group : "every corner"}]
        lappend rows [list $name [us $end] [us $start] $first $second [expr {$first + $second}]]
    }
    return [markdown {Corners "Latest end, first part (us)" "Earliest start, second part (us)"
        "Writes, first part" "Writes, second part" "Writes a slot"} $rows]
}

proc window::failures {table} {
    set lines {}
    foreach case [lsort [dict keys $table]] {
        set verdict [dict get $table $case]
        if {[failed $verdict]} {
            lassign $case corner code time
            lappend lines "- $corner, code $code, write at $time us: [join [lindex $verdict 1]]"
        }
    }
    return $lines
}

proc window::document {table command date elapsed} {
    variable budget
    variable gap
    variable pulse
    variable reference
    variable drift_limit
    variable corners
    set added [added $table]
    lassign [edges $added $corners] end start
    lassign [writes $end $start] first second
    set failed [failures $table]
    set lead [format %.0f [expr {$gap * 1e3}]]
    set length [format %.0f [expr {$pulse * 1e3}]]
    set cycle [format %.0f [expr {($gap + $pulse) * 1e3}]]
    set slowest 0.0
    dict for {case verdict} $table {
        if {![failed $verdict]} {
            set slowest [expr {max($slowest, [lindex $verdict 2])}]
        }
    }

    set outside {}
    foreach corner $corners {
        set verdict [dict get $table [list $corner 1 [key $reference]]]
        if {![failed $verdict] && abs([lindex $verdict 0]) > 3.0} {
            lappend outside "$corner ([format %+.2f [lindex $verdict 0]] %)"
        }
    }

    set text "# Write window of a row slot

A frame holds more latch writes than row slots, so the bit-planes of other
rows are written inside the slot of the row being programmed. A write swings
data, data_b and one row's q and qb by the full supply, and col picks up part
of that. While the precharge buffer holds col (the slot's first 3 us), it
restores col, and after the gate sample (13.5 us) the held gate is cut off
from col. In between, the DAC alone sets the gate, and whatever of the kick
has not decayed by the sample is held. The window is derived at code 1 (31 nA), where
a kick costs most and decays slowest.

## 1. Bench

The window bench programs pixel a in a standard slot at code 1 or 8 (row
strobes with 10 ns edges) and enables it with its first bit. Pixel b, on the
same column lines, stands for another row. It is programmed at the same code
in the slot before, with its latch set to 0, and is written with a 1 by one
250 ns pulse with 10 ns edges at a time (write start) counted from the start
of pixel a's slot. pwm rises $lead ns before the pulse, so that data and
data_b swing by the full supply just before the write. The run with the
write at $reference us, past the end of the run, is the reference.

The copier error is pixel a's LED current against the DAC's own current,
both averaged over 1 us: the DAC's over the 1 us before the gate sample, the
LED's 26.5 us into the slot, and again 30.5 us into the slot to check that
it has settled (LED drift). The added error is the error with the write less
the reference's error at the same corner and code. A run fails when it has
no complete record, when pixel b's latch did not take the write (or, in the
reference, changed), when pixel a is not enabled, when data or data_b take
longer than the gap to reach 95 % of their swing, or when the LED drifts by
more than $drift_limit %.

The deck tightens ngspice's reltol to 1e-5 and its charge tolerance to
1e-18 C, since the defaults scatter the charge left on the held gate by up
to 0.2 % at code 1 (design note \"Sampled charge and ngspice's tolerances\").

Every figure comes from the extracted pixel at both sites, with the column
edge from its schematics. The runs were made by `make window` on $date,
which ran

    $command

in $elapsed of wall time.

## 2. Reference

The copier error without a write, the LED drift and the slowest data edge of
all the runs at each corner and code are given in the following table.

[reference_table $table]
"
    if {[llength $outside]} {
        append text "
Without any write, the code 1 error is outside -3 to 3 % at [join $outside {, }].
The specification holds the copier error at codes 8 and 63.
"
    }
    append text "
## 3. Added error

The following tables give the added error against write time at code 1 and
at code 8. The write end is the end of the pulse's falling edge.

[added_table $added 1]

[added_table $added 8]

A write before the DAC-only phase leaves data at 1 through the gate sample,
whereas the reference raises data only after the sample. Part of the added
error of such a write therefore comes from data's own coupling to the held
gate rather than from the write, which is why the added error does not fall
to zero for writes early in the slot.
"
    if {[llength $failed]} {
        append text "
The following runs failed, and their cases count as outside the budget.

[join $failed \n]
"
    }
    append text "
## 4. Window

The budget for the added error at code 1 is $budget %, a tenth of the
specification's copier limit of 3 %. The first part of the window ends at the
latest swept write end before the DAC-only phase, and the second starts at
the earliest swept write start after the gate sample, such that every swept
write from the slot's start up to that end, and from that start to the
slot's end, is within the budget. A failed run ends a part.

With 10 ns strobe edges, prog_gate_b starts to rise at 13.5 us and
prog_dummy has finished falling at 13.524 us.

A write takes $lead ns for its data and then its $length ns pulse, so writes
follow each other every $cycle ns. The slowest data edge of section 2 is
[format %.2f $slowest] ns. The bench has two pixels on the data lines, and
the column's other fourteen add about 50 fF (3.5 fF of extracted wiring a
pixel, a hand estimate), which would lengthen the edge a few times over and
still leave it far inside the gap. The first part also holds the row's own
dark write, and the second its first bit, which must start after prog_col_b
has risen (14.0 us). The following table gives the window and the number of
other rows' writes that fit in it, for each corner alone and for every
corner at once. The last row is the window.

[window_table $added]
"
    if {$end eq {} || $start eq {}} {
        append text "
At least one part of the window is empty at some corner, so the count for
every corner holds only the other part.
"
    } else {
        append text "
Over every corner, other rows can be written up to [us $end] us and from
[us $start] us, with data changing from [us [expr {$start - $gap}]] us. This gives
[expr {$first + $second}] writes of other rows a slot beside the row's own two, $first in the first
part and $second in the second.
"
        lassign [narrower $end $start] safe_end safe_start
        if {$safe_end ne {} && $safe_start ne {}} {
            lassign [writes $safe_end $safe_start] safe_first safe_second
            append text "
With each part one swept point narrower, up to [us $safe_end] us and from
[us $safe_start] us, [expr {$safe_first + $safe_second}] writes of other rows fit ($safe_first and $safe_second).
"
        }
    }
    return $text
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# The sweep leaves its command, date and wall time in build/window/sweep.txt,
# so that "document" rewrites the document from the runs without rerunning.

if {[info exists argv0] && [file tail $argv0] eq "window.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set out build/window
    set sweep [file join $out sweep.txt]

    if {[lindex $argv 0] ne "document"} {
        set jobs [expr {[llength $argv] ? [lindex $argv 0] : 2}]
        set times [lmap time [list {*}$window::points $window::reference] {string cat $time u}]
        set command [list signoff sim curves/column_curves.toml window \
            --corner [join $window::corners ,] --at code=[join $window::codes ,] \
            --at write_at=[join $times ,] --samples 0 -j $jobs --out $out]
        set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

        # failed runs are listed in the document, so the exit status is not fatal
        file mkdir $out
        set began [clock seconds]
        if {[catch {exec {*}$command >& build/window.log}]} {
            puts stderr "signoff sim reported failures, see build/window.log"
        }
        set seconds [expr {[clock seconds] - $began}]
        set elapsed [format "%d min %d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
        set channel [open $sweep w]
        puts $channel [list [join $command] $date $elapsed]
        close $channel
    }

    if {![file readable $sweep]} {
        puts stderr "no sweep in $out: run `make window` first"
        exit 1
    }
    set channel [open $sweep]
    lassign [string trim [read $channel]] command date elapsed
    close $channel

    set lines [window::collect [file join $out spec window]]
    window::write_table [file join $out errors.txt] $lines
    set table [window::read_table [file join $out errors.txt]]
    set channel [open doc/write_window.md w]
    puts -nonewline $channel [window::document $table $command $date $elapsed]
    close $channel
    puts "wrote doc/write_window.md"

    set failed [window::failures $table]
    if {[llength $failed]} {
        puts stderr "failed runs:\n[join $failed \n]"
        exit 1
    }
}
