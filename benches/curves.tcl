#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# curves.tcl    datasheet curves, mismatch and noise from bench runs
# ---------------------------------------------------------------------------
# Usage: tclsh benches/curves.tcl KIND RUNS OUTPUT [ARGUMENTS]
# RUNS is the folder of one bench under signoff's --out (OUT/spec/BENCH),
# whose run folders are named CORNER, CORNER_PARAMETER_VALUE or
# CORNER_sample_N. OUTPUT is a text table for doc/plots.tcl and the
# datasheet. Any missing, garbled or non-finite input is an error.

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]

namespace eval curves {
    # codes of the monitor bench's nine points, in the order of its deck
    variable monitor_codes {8 16 32 48 63 8 63 8 63}
    variable boltzmann 1.380649e-23
}

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

# dict of run folder name -> path, sorted by name; at least one
proc curves::runs {folder} {
    if {![file isdirectory $folder]} {
        error "no runs in $folder"
    }
    set found {}
    foreach path [lsort [glob -nocomplain -type d -directory $folder *]] {
        dict set found [file tail $path] $path
    }
    if {![dict size $found]} {
        error "no runs in $folder"
    }
    return $found
}

proc curves::corner_of {name} {
    if {![regexp {^([a-z]+)(_|$)} $name -> corner]} {
        error "run folder '$name' names no corner"
    }
    return $corner
}

proc curves::write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Copier error against code
# ---------------------------------------------------------------------------

# copier CODE IDAC ILED from each run; rows CORNER CODE ERROR_PCT
proc curves::copier {folder} {
    set rows {}
    dict for {name path} [runs $folder] {
        set records [figures::read_measured [file join $path measured.txt] copier_code]
        set found [figures::select $records copier 3]
        if {[llength $found] != 1} {
            error "$name holds [llength $found] copier records, not one"
        }
        lassign [lindex $found 0] code dac led
        lappend rows [list [corner_of $name] [expr {int(round($code))}] \
            [format %.4f [figures::error_pct $led $dac]]]
    }
    return [lsort -index 1 -integer [lsort -index 0 $rows]]
}

# ---------------------------------------------------------------------------
# LED current against forward voltage
# ---------------------------------------------------------------------------

# vf VF ILED from each run; rows CORNER VF ILED_NA CHANGE_PCT, the change
# against the current at the lowest forward voltage
proc curves::vf {folder} {
    set rows {}
    dict for {name path} [runs $folder] {
        set records [figures::read_measured [file join $path measured.txt] vf_sweep]
        set points [lsort -real -index 0 [figures::select $records vf 2]]
        if {[llength $points] < 2} {
            error "$name holds fewer than two forward voltages"
        }
        set first [lindex $points 0 1]
        foreach point $points {
            lassign $point vf current
            lappend rows [list [corner_of $name] [format %.3f $vf] [format %.4f [expr {$current * 1e9}]] \
                [format %.4f [figures::error_pct $current $first]]]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# LED current over a held frame
# ---------------------------------------------------------------------------

# held.data of the droop bench (time, current at a fixed step); rows CORNER
# TIME_MS CHANGE_PCT. Each point is the trapezoid mean over the WINDOW
# seconds before it, as the droop bench averages, every STEP from START to END, and the
# change is against the first point.
proc curves::held {folder {start 140e-6} {end 16.83e-3} {step 100e-6} {window 10e-6}} {
    set instants {}
    for {set time $start} {$time < $end - 0.5 * $step} {set time [expr {$time + $step}]} {
        lappend instants $time
    }
    lappend instants $end

    set rows {}
    dict for {name path} [runs $folder] {
        set data [file join $path held.data]
        if {![file readable $data]} {
            error "no waveform: $data"
        }
        set channel [open $data]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set times {}
        set currents {}
        set previous -Inf
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 2} {
                error "unparsed line in $data: '$line'"
            }
            set time [figures::number [lindex $words 0]]
            if {$time <= $previous} {
                error "time does not rise at $time in $data"
            }
            set previous $time
            lappend times $time
            lappend currents [figures::number [lindex $words 1]]
        }
        if {[lindex $times end] < $end} {
            error "the waveform in $data ends before [expr {$end * 1e3}] ms"
        }

        set reference {}
        set index 0
        foreach instant $instants {
            set window_times {}
            set values {}
            while {$index < [llength $times] && [lindex $times $index] <= $instant + 1e-12} {
                if {[lindex $times $index] >= $instant - $window - 1e-12} {
                    lappend window_times [lindex $times $index]
                    lappend values [lindex $currents $index]
                }
                incr index
            }
            if {[llength $values] < 2} {
                error "fewer than two samples before [expr {$instant * 1e3}] ms in $data"
            }
            set area 0.0
            foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
                    i0 [lrange $values 0 end-1] i1 [lrange $values 1 end] {
                set area [expr {$area + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
            }
            set average [expr {$area / ([lindex $window_times end] - [lindex $window_times 0])}]
            if {$reference eq {}} {
                if {$average <= 0} {
                    error "no LED current at [expr {$instant * 1e3}] ms in $data"
                }
                set reference $average
            }
            lappend rows [list [corner_of $name] [format %.4f [expr {$instant * 1e3}]] \
                [format %.5f [figures::error_pct $average $reference]]]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Monitor error against code
# ---------------------------------------------------------------------------

# monitor POINT VTEST IMON IPIXEL; rows CORNER CODE VTEST ERROR_PCT
proc curves::monitor {folder} {
    variable monitor_codes
    set rows {}
    dict for {name path} [runs $folder] {
        set records [figures::read_measured [file join $path measured.txt] monitor]
        set points [figures::select $records monitor 4]
        if {[llength $points] != [llength $monitor_codes]} {
            error "$name holds [llength $points] monitor points, not [llength $monitor_codes]"
        }
        foreach point $points {
            lassign $point index vtest mon pixel
            set index [expr {int(round($index))}]
            if {$index < 0 || $index >= [llength $monitor_codes]} {
                error "monitor point $index in $name is not one of the deck's"
            }
            lappend rows [list [corner_of $name] [lindex $monitor_codes $index] \
                [format %.2f $vtest] [format %.4f [figures::error_pct $mon $pixel]]]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

# Each sample's relative variance of its sixteen LED currents (n - 1), in
# %^2; the pooled variance is their mean, as in the column bench's spread.
# Returns dict with samples (N VARIANCE), pooled_pct2, three_sigma_pct,
# worst (N VARIANCE).
proc curves::mismatch {folder count} {
    set samples {}
    dict for {name path} [runs $folder] {
        if {![regexp {^[a-z]+_sample_([0-9]+)$} $name -> index]} {
            continue
        }
        set records [figures::read_measured [file join $path measured.txt] column]
        set currents {}
        foreach record [figures::select $records state 4] {
            lassign $record check row written current
            if {$check == 0} {
                lappend currents $current
            }
        }
        if {[llength $currents] != 16} {
            error "sample $index holds [llength $currents] LED currents, not 16"
        }
        set average [figures::mean $currents]
        if {$average <= 0} {
            error "sample $index has no LED current"
        }
        lappend samples [list $index [expr {[figures::variance $currents] / $average ** 2 * 1e4}]]
    }
    set samples [lsort -integer -index 0 $samples]
    if {[llength $samples] != $count} {
        error "[llength $samples] samples in $folder, not $count"
    }
    set pooled [figures::mean [lmap sample $samples {lindex $sample 1}]]
    set worst [lindex $samples 0]
    foreach sample $samples {
        if {[lindex $sample 1] > [lindex $worst 1]} {
            set worst $sample
        }
    }
    return [dict create samples $samples pooled_pct2 $pooled \
        three_sigma_pct [expr {3.0 * sqrt($pooled)}] worst $worst]
}

# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

# Density file of .noise (frequency, V/sqrt(Hz)) as a list of pairs, with
# frequencies that rise.
proc curves::read_density {path} {
    if {![file readable $path]} {
        error "no noise density: $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set points {}
    set previous 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "unparsed line in $path: '$line'"
        }
        lassign [lmap word $words {figures::number $word}] frequency density
        if {$frequency <= $previous} {
            error "frequency does not rise at $frequency in $path"
        }
        if {$density < 0} {
            error "negative noise density at $frequency Hz in $path"
        }
        set previous $frequency
        lappend points [list $frequency $density]
    }
    if {[llength $points] < 2} {
        error "fewer than two frequencies in $path"
    }
    return $points
}

# rms voltage from LOW to HIGH Hz, by the trapezoid rule on S(f) * f over
# ln f, which suits the log-spaced points of .noise. The bounds must lie
# within the data and are interpolated in ln f.
proc curves::integrate {points low high} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$low < $first || $high > $last || $low >= $high} {
        error "band $low to $high Hz is not within $first to $last Hz"
    }
    set nodes {}
    foreach point $points {
        lassign $point frequency density
        lappend nodes [list [expr {log($frequency)}] [expr {$density ** 2 * $frequency}]]
    }
    set from [expr {log($low)}]
    set to [expr {log($high)}]
    set sum 0.0
    foreach left [lrange $nodes 0 end-1] right [lrange $nodes 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        set a [expr {max($x0, $from)}]
        set b [expr {min($x1, $to)}]
        if {$b <= $a} {
            continue
        }
        set ya [expr {$y0 + ($y1 - $y0) * ($a - $x0) / ($x1 - $x0)}]
        set yb [expr {$y0 + ($y1 - $y0) * ($b - $x0) / ($x1 - $x0)}]
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {sqrt($sum)}]
}

# Current error in % rms of a gate voltage VRMS on a diode-connected source
# whose gate impedance is IMPEDANCE (1/gm) at CURRENT.
proc curves::current_error_pct {vrms impedance current} {
    if {$impedance <= 0 || $current <= 0} {
        error "impedance and current must be positive"
    }
    return [expr {100.0 * $vrms / ($impedance * $current)}]
}

proc curves::ktc_uv {capacitance kelvin} {
    variable boltzmann
    if {$capacitance <= 0 || $kelvin <= 0} {
        error "capacitance and temperature must be positive"
    }
    return [expr {sqrt($boltzmann * $kelvin / $capacitance) * 1e6}]
}

# operating CODE IDAC VGATE; impedance Z; total VRMS; with noise.data beside
# it. Rows CORNER CODE IDAC_NA IMPEDANCE_KOHM VRMS_UV ERROR_PCT VRMS_ALL_UV,
# the last from ngspice's own total over the whole sweep.
proc curves::noise {folder low high} {
    set rows {}
    dict for {name path} [runs $folder] {
        set records [figures::read_measured [file join $path measured.txt] noise]
        foreach key {operating impedance total} count {3 1 1} {
            if {[llength [figures::select $records $key $count]] != 1} {
                error "$name holds more than one '$key' record"
            }
        }
        lassign [lindex [figures::select $records operating 3] 0] code current gate
        set impedance [lindex [figures::select $records impedance 1] 0 0]
        set total [lindex [figures::select $records total 1] 0 0]
        set vrms [integrate [read_density [file join $path noise.data]] $low $high]
        lappend rows [list [corner_of $name] [expr {int(round($code))}] \
            [format %.2f [expr {$current * 1e9}]] [format %.1f [expr {$impedance * 1e-3}]] \
            [format %.1f [expr {$vrms * 1e6}]] \
            [format %.4f [current_error_pct $vrms $impedance $current]] \
            [format %.1f [expr {$total * 1e6}]]]
    }
    return [lsort -index 1 -integer [lsort -index 0 $rows]]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc curves::main {arguments} {
    lassign $arguments kind folder output
    if {[llength $arguments] < 3} {
        error "usage: tclsh benches/curves.tcl KIND RUNS OUTPUT \[ARGUMENTS\]"
    }
    set extra [lrange $arguments 3 end]
    switch -- $kind {
        copier {
            write_table $output "corner code copier_error_pct" [copier $folder]
        }
        vf {
            write_table $output "corner vf_v iled_na change_pct" [vf $folder]
        }
        held {
            write_table $output "corner time_ms change_pct" [held $folder]
        }
        monitor {
            write_table $output "corner code vtest_v error_pct" [monitor $folder]
        }
        mismatch {
            if {[llength $extra] != 1} {
                error "mismatch needs the number of samples"
            }
            set result [mismatch $folder [lindex $extra 0]]
            set rows [lmap sample [dict get $result samples] {
                list sample [lindex $sample 0] [format %.6f [lindex $sample 1]]
            }]
            lappend rows [list pooled_pct2 [format %.6f [dict get $result pooled_pct2]]]
            lappend rows [list three_sigma_pct [format %.4f [dict get $result three_sigma_pct]]]
            lappend rows [list worst_sample {*}[lindex [dict get $result worst] 0] \
                [format %.6f [lindex [dict get $result worst] 1]]]
            write_table $output "relative variance of each sample in %^2, pooled" $rows
        }
        noise {
            if {[llength $extra] != 2} {
                error "noise needs the band's lower and upper frequency in Hz"
            }
            lassign [lmap word $extra {figures::number $word}] low high
            write_table $output \
                "corner code idac_na impedance_kohm vrms_uv error_pct vrms_all_uv, band $low to $high Hz" \
                [noise $folder $low $high]
        }
        default {
            error "unknown kind '$kind'"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "curves.tcl"} {
    if {[catch {curves::main $argv} message]} {
        puts stderr "curves.tcl: $message"
        exit 1
    }
}
