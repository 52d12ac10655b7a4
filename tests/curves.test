# ---------------------------------------------------------------------------
# curves.test    known answers of the datasheet curves, mismatch and noise
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches curves.tcl]

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# A bench folder in the temporary folder with one run folder for each
# pair of run name and case file, copied to FILE.
proc runs_of {name file pairs} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    foreach {run case} $pairs {
        file mkdir [file join $folder $run]
        file copy [file join $::cases $case] [file join $folder $run $file]
    }
    return $folder
}

# A .noise density of one pole, S0 / (1 + (f / fp)^2), 20 points a decade.
proc pole_density {path s0 pole low high} {
    set channel [open $path w]
    set steps [expr {int(round(20 * log10($high / $low)))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set frequency [expr {$low * 10 ** ($k / 20.0)}]
        puts $channel [format " %.10e  %.10e " $frequency \
            [expr {sqrt($s0 / (1.0 + ($frequency / $pole) ** 2))}]]
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Copier, forward voltage and monitor
# ---------------------------------------------------------------------------

test curves-copier "signed error of each run, sorted by code" -body {
    set folder [runs_of copier measured.txt {tt_code_63.0 curves_copier_code63.txt tt_code_8.0 curves_copier_code8.txt}]
    set rows [curves::copier $folder]
    list [lmap row $rows {lrange $row 0 1}] [near [lindex $rows 0 2] 1.0] [near [lindex $rows 1 2] -2.0]
} -result {{{tt 8} {tt 63}} 1 1}

test curves-copier-twice "a run with two records fails" -body {
    curves::copier [runs_of copier measured.txt {tt_code_8.0 curves_copier_twice.txt}]
} -returnCodes error -match glob -result "*2 copier records*"

test curves-copier-missing "a run without its measures fails" -body {
    set folder [runs_of copier measured.txt {tt_code_8.0 curves_copier_code8.txt}]
    file mkdir [file join $folder ss_code_8.0]
    curves::copier $folder
} -returnCodes error -match glob -result "no measures*"

test curves-vf "change against the lowest forward voltage, in any order" -body {
    set rows [curves::vf [runs_of vf measured.txt {ss curves_vf_known.txt}]]
    list [lmap row $rows {lindex $row 1}] [lmap row $rows {expr {round([lindex $row 3] * 1000) / 1000.0}}]
} -result {{2.500 3.000 3.500} {0.0 -1.0 -2.0}}

test curves-monitor "codes of the deck's points and signed errors" -body {
    set rows [curves::monitor [runs_of monitor measured.txt {tt_temp_70 curves_monitor_known.txt}]]
    list [lmap row $rows {lindex $row 1}] [near [lindex $rows 2 3] 0.5] [near [lindex $rows 6 3] -1.0] \
        [lindex $rows 6 2]
} -result {{8 16 32 48 63 8 63 8 63} 1 1 2.50}

test curves-monitor-short "eight points of nine fail" -body {
    curves::monitor [runs_of monitor measured.txt {tt_temp_70 curves_monitor_short.txt}]
} -returnCodes error -match glob -result "*8 monitor points, not 9*"

# ---------------------------------------------------------------------------
# Held frame
# ---------------------------------------------------------------------------

# A current falling by 0.1 % a millisecond, every 1 us; a 10 us average ends
# 5 us after the current that it equals.
proc held_data {path {backwards 0}} {
    set channel [open $path w]
    for {set step 0} {$step <= 16900} {incr step} {
        set time [expr {$step * 1e-6}]
        if {$backwards && $step == 5000} {
            set time 4.0e-3
        }
        puts $channel [format " %.10e  %.10e " $time [expr {1e-6 * (1.0 - $time)}]]
    }
    close $channel
}

test curves-held "a falling current gives a falling change" -body {
    set folder [file join [temporaryDirectory] held]
    file delete -force $folder
    file mkdir [file join $folder tt_temp_70]
    held_data [file join $folder tt_temp_70 held.data]
    set rows [curves::held $folder]
    set expected [expr {100.0 * ((1.0 - 16.825e-3) / (1.0 - 0.135e-3) - 1.0)}]
    list [lindex $rows 0 1] [lindex $rows end 1] [near [lindex $rows end 2] $expected 1e-3] [llength $rows]
} -result {0.1400 16.8300 1 168}

test curves-held-backwards "time that runs backwards fails" -body {
    set folder [file join [temporaryDirectory] held]
    file delete -force $folder
    file mkdir [file join $folder tt_temp_70]
    held_data [file join $folder tt_temp_70 held.data] 1
    curves::held $folder
} -returnCodes error -match glob -result "time does not rise*"

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

# Relative deviations of 1 % and 2 % on all sixteen pixels give 16/15 and
# 64/15 %^2, pooled 8/3 %^2, so 3 sigma is 3 * sqrt(8/3) %.
test curves-mismatch "pooled variance, 3 sigma and the worse sample" -body {
    set folder [runs_of mismatch measured.txt {tt curves_mismatch_wide.txt
        tt_sample_1 curves_mismatch_narrow.txt tt_sample_2 curves_mismatch_wide.txt}]
    set result [curves::mismatch $folder 2]
    list [near [dict get $result pooled_pct2] [expr {8.0 / 3}]] \
        [near [dict get $result three_sigma_pct] [expr {3 * sqrt(8.0 / 3)}]] \
        [lindex [dict get $result worst] 0]
} -result {1 1 2}

test curves-mismatch-order "the worse sample in the other order" -body {
    set folder [runs_of mismatch measured.txt {tt_sample_1 curves_mismatch_wide.txt
        tt_sample_2 curves_mismatch_narrow.txt}]
    set result [curves::mismatch $folder 2]
    list [near [dict get $result pooled_pct2] [expr {8.0 / 3}]] [lindex [dict get $result worst] 0]
} -result {1 1}

test curves-mismatch-count "fewer samples than asked for fail" -body {
    curves::mismatch [runs_of mismatch measured.txt {tt_sample_1 curves_mismatch_narrow.txt}] 30
} -returnCodes error -match glob -result "1 samples*not 30"

test curves-mismatch-fifteen "a sample with fifteen pixels fails" -body {
    curves::mismatch [runs_of mismatch measured.txt {tt_sample_1 curves_mismatch_fifteen.txt
        tt_sample_2 curves_mismatch_narrow.txt}] 2
} -returnCodes error -match glob -result "*15 LED currents*"

test curves-mismatch-garbled "a garbled current fails" -body {
    curves::mismatch [runs_of mismatch measured.txt {tt_sample_1 curves_mismatch_garbled.txt}] 1
} -returnCodes error -match glob -result "not a finite number*"

# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

# 100 nV/sqrt(Hz) to a pole at 100 kHz integrates to S0 * pi/2 * fp, and
# from the pole upwards to half of that.
test curves-noise-pole "rms of a one-pole density, whole band and upper half" -body {
    set path [file join [temporaryDirectory] pole.data]
    pole_density $path 1e-14 1e5 1.0 1e10
    set points [curves::read_density $path]
    list [near [curves::integrate $points 1.0 1e10] [expr {sqrt(1e-14 * acos(-1) / 2 * 1e5)}] 5e-3] \
        [near [curves::integrate $points 1e5 1e10] [expr {sqrt(1e-14 * acos(-1) / 4 * 1e5)}] 5e-3]
} -result {1 1}

test curves-noise-band "a band outside the data fails" -body {
    set path [file join [temporaryDirectory] pole.data]
    pole_density $path 1e-14 1e5 10.0 1e9
    curves::integrate [curves::read_density $path] 1.0 1e9
} -returnCodes error -match glob -result "band *"

test curves-noise-garbled "a garbled density fails" -body {
    curves::read_density [file join $cases curves_density_garbled.data]
} -returnCodes error -match glob -result "not a finite number*"

test curves-noise-falling "frequencies that fall fail" -body {
    curves::read_density [file join $cases curves_density_falling.data]
} -returnCodes error -match glob -result "frequency does not rise*"

test curves-noise-missing "a missing density fails" -body {
    curves::read_density [file join $cases no_such.data]
} -returnCodes error -match glob -result "no noise density*"

# 100 uV on 1/gm = 500 kOhm at 250 nA is 0.08 % of the current.
test curves-noise-error "current error of a gate voltage" -body {
    near [curves::current_error_pct 100e-6 5e5 250e-9] 0.08
} -result 1

test curves-noise-ktc "kT/C of 242 fF at 27 C" -body {
    near [curves::ktc_uv 242e-15 300.15] 130.8 1e-3
} -result 1

test curves-noise-run "a noise run folder gives rms and current error" -body {
    set folder [runs_of noise measured.txt {tt_code_8.0 curves_noise_measured.txt}]
    pole_density [file join $folder tt_code_8.0 noise.data] 1e-14 1e5 1.0 1e10
    set row [lindex [curves::noise $folder 1.0 1e10] 0]
    set vrms [expr {sqrt(1e-14 * acos(-1) / 2 * 1e5)}]
    list [lrange $row 0 1] [near [lindex $row 4] [expr {$vrms * 1e6}] 5e-3] \
        [near [lindex $row 5] [expr {100 * $vrms / (5e5 * 2.5e-7)}] 5e-3] [lindex $row 6]
} -result {{tt 8} 1 1 40.0}

test curves-noise-run-missing "a run without its density fails" -body {
    curves::noise [runs_of noise measured.txt {tt_code_8.0 curves_noise_measured.txt}] 1.0 1e10
} -returnCodes error -match glob -result "no noise density*"

# ---------------------------------------------------------------------------
# Model linearity and plots
# ---------------------------------------------------------------------------

set linearity [file join $root model run_linearity.tcl]

proc linearity_of {case} {
    set output [file join [temporaryDirectory] linearity.txt]
    file delete $output
    exec tclsh $::linearity [file join $::cases $case] $output 2>@1
    set found {}
    set channel [open $output]
    foreach line [split [string trim [read $channel]] \n] {
        if {![string match "#*" $line]} {
            lassign $line code current inl dnl
            dict set found $code [list $current $inl $dnl]
        }
    }
    close $channel
    return $found
}

# model_known.txt: INL -1/4 at code 7 and +1/4 at 56, DNL +2/7 at code 8
test linearity-known "INL and DNL of the hand-computed bit weights" -body {
    set found [linearity_of model_known.txt]
    list [dict size $found] [near [lindex [dict get $found 7] 1] -0.25 1e-5] \
        [near [lindex [dict get $found 56] 1] 0.25 1e-5] \
        [near [lindex [dict get $found 8] 2] [expr {2.0 / 7}] 1e-5] \
        [lindex [dict get $found 0] 2] [near [lindex [dict get $found 63] 0] 1.96 1e-6]
} -result {64 1 1 1 - 1}

test linearity-missing "a missing parameter file fails" -body {
    exec tclsh $linearity [file join $cases no_such.txt] [file join [temporaryDirectory] linearity.txt] 2>@1
} -returnCodes error -match glob -result "*no parameter file*"

test linearity-garbled "a garbled parameter file fails" -body {
    exec tclsh $linearity [file join $cases model_garbled.txt] [file join [temporaryDirectory] linearity.txt] 2>@1
} -returnCodes error -match glob -result "*model run failed*line 8*"

test plots-missing "a missing curve table fails before anything is drawn" -body {
    set images [file join [temporaryDirectory] images]
    file delete -force $images
    list [catch {exec tclsh [file join $root doc plots.tcl] [file join $cases no_such] $images 2>@1} message] \
        [string match "*no table*" $message] [file exists $images]
} -result {1 1 0}

test plots-short-row "a table row with a missing column fails" -body {
    source [file join $root doc plots.tcl]
    plots::read_table [file join $cases curves_table_short.txt] 3
} -returnCodes error -match glob -result "unparsed line*tt 16*"

foreach name {copier vf monitor held mismatch noise pole.data linearity.txt images} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
