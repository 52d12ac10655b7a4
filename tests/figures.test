# ---------------------------------------------------------------------------
# figures.test    known answers of the bench figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches figures.tcl]
set cases [file join $root tests cases]

# figures printed for a case file, as a dict
proc figures_of {bench name} {
    global script cases
    set output [exec tclsh $script $bench [file join $cases $name] 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict lappend found $key $value
        }
    }
    return $found
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test column-mean "mean LED current in uA" -body {
    near [dict get [figures_of column column_known.txt] iled_code32_ua] 1.0
} -result 1

test column-spread "relative variance in %^2, n-1 in the denominator" -body {
    near [dict get [figures_of column column_known.txt] spread_var_pct2] [expr {16.0 / 15.0}]
} -result 1

test column-pwm "one pixel lit against a written 0" -body {
    dict get [figures_of column column_known.txt] pwm_errors
} -result 1

test column-overhead "supply current less LED current, sign of the sources" -body {
    near [dict get [figures_of column column_known.txt] overhead_ua] 5.0
} -result 1

test copier-worst "error of largest magnitude, with its sign" -body {
    set found [figures_of copier copier_known.txt]
    list [near [dict get $found error_code8_pct] 1.0] [near [dict get $found error_code63_pct] -2.0] \
        [near [dict get $found error_code1_pct] -2.5]
} -result {1 1 1}

test copier-order "the same worst in the other order" -body {
    set found [figures_of copier copier_reordered.txt]
    list [near [dict get $found error_code8_pct] 1.0] [near [dict get $found error_code63_pct] -2.0] \
        [near [dict get $found error_code1_pct] -2.5]
} -result {1 1 1}

test tile-codes "one error for each code, with its sign" -body {
    set found [figures_of tile tile_known.txt]
    list [near [dict get $found error_code8_pct] 1.0] [near [dict get $found error_code63_pct] -2.0]
} -result {1 1}

test settling-sign "short row against the long row" -body {
    near [dict get [figures_of settling settling_known.txt] error_code8_pct] -1.0
} -result 1

test recovery-sign "short row against the long row, col against the long row's final gate" -body {
    set found [figures_of recovery recovery_known.txt]
    list [dict get $found code] [near [dict get $found error_pct] 3.33333] \
        [near [dict get $found precharge_error_mv] 30.0] [near [dict get $found sample_error_mv] 10.5]
} -result {1 1 1 1}

test supply-signs "each code's change in both signs, the larger kept with its sign" -body {
    set found [figures_of supply supply_known.txt]
    set checks {}
    foreach {name expected} {
        change_code1_down_pct -1.0 change_code1_up_pct 0.2 change_code1_pct -1.0
        change_code8_pct 0.8 change_code32_pct -2.0 change_code63_pct -5.0
        change_code63_vf35_pct 6.0 change_pct 6.0 vsd_code63_v 0.60 vsd_code63_down_v 0.52
        dv_v 0.1
    } {
        lappend checks [near [dict get $found $name] $expected]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1 1}

test supply-order "the worse sign and the worse case in either order" -body {
    set found [figures_of supply supply_reordered.txt]
    list [near [dict get $found change_code1_down_pct] 0.2] [near [dict get $found change_code1_up_pct] -1.0] \
        [near [dict get $found change_code1_pct] -1.0] [near [dict get $found change_pct] 6.0]
} -result {1 1 1 1}

test offset-errors "copier error below, at and above the edge's supply, and the shift from no offset" -body {
    set found [figures_of offset offset_known.txt]
    set checks {}
    foreach {name expected} {
        error_code1_low_pct -4.0 error_code1_equal_pct -0.8 error_code1_high_pct 2.4
        shift_code1_low_pct -3.2 shift_code1_high_pct 3.2 error_code8_low_pct -2.0
        error_code8_high_pct 2.0 precharge_code1_low_mv 30.0 precharge_code1_high_mv -20.0
        offset_mv 25.0
    } {
        lappend checks [near [dict get $found $name] $expected]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1}

test dac-codes-errors "each code against its own number of LSBs, with its sign" -body {
    set found [figures_of dac_codes dac_codes_known.txt]
    set errors {}
    foreach code {1 2 4 8 16 32 63} {
        lappend errors [near [dict get $found error_code${code}_pct] \
            [dict get {1 2.0 2 -1.0 4 0.5 8 -1.0 16 -2.0 32 -3.125 63 0.0} $code]]
    }
    lappend errors [near [dict get $found worst_error_pct] -3.125]
} -result {1 1 1 1 1 1 1 1}

test dac-codes-carries "a carry whose upper code does not rise is counted, in either order" -body {
    set counts {}
    foreach name {dac_codes_known.txt dac_codes_reordered.txt} {
        set found [figures_of dac_codes $name]
        lappend counts [dict get $found nonmonotonic_2] [dict get $found nonmonotonic_16] \
            [dict get $found nonmonotonic_32] [dict get $found nonmonotonic]
    }
    set counts
} -result {0 0 1 1 0 0 1 1}

test droop-falling "a falling current is a positive droop" -body {
    near [dict get [figures_of droop droop_falling.txt] droop_pct] 8.0
} -result 1

test droop-order "the worse case in either position" -body {
    near [dict get [figures_of droop droop_reordered.txt] droop_pct] 8.0
} -result 1

test vf-falling "a loss is a positive change" -body {
    near [dict get [figures_of vf vf_falling.txt] change_pct] 10.0
} -result 1

test vf-rising "a gain is a positive change" -body {
    near [dict get [figures_of vf vf_rising.txt] change_pct] 1.5
} -result 1

test monitor-points "every point printed, worst by magnitude" -body {
    set found [figures_of monitor monitor_known.txt]
    set points [dict get $found error_pct]
    list [llength $points] [near [lindex $points 0] 0.8] [near [dict get $found worst_error_pct] -1.0]
} -result {3 1 1}

test monitor-display "reading against the display current of its point, worst by magnitude" -body {
    set found [figures_of monitor monitor_known.txt]
    set points [dict get $found display_error_pct]
    list [llength $points] [near [lindex $points 0] -1.17647] [near [lindex $points 1] 0.507614] \
        [near [dict get $found worst_display_error_pct] -1.17647]
} -result {2 1 1 1}

test monitor-display-order "the same worst display error in the other order" -body {
    near [dict get [figures_of monitor monitor_reordered.txt] worst_display_error_pct] -1.17647
} -result 1

test loop-margin "phase margin is 180 plus the phase at unity gain" -body {
    near [dict get [figures_of loop loop_known.txt] phase_margin_deg] 55.0
} -result 1

test loop-wrapped "whole turns of phase are taken out" -body {
    near [dict get [figures_of loop loop_wrapped.txt] phase_margin_deg] 55.0
} -result 1

test startup-settle "from the ramp's end to the band's edge, above and below" -body {
    set found [figures_of startup startup_known.data]
    list [near [dict get $found settle_fast_us] 39.9] [near [dict get $found settle_slow_us] 60.9] \
        [near [dict get $found settle_us] 60.9] [near [dict get $found peak_ua] 3.0]
} -result {1 1 1 1}

test startup-order "the worse ramp in either position" -body {
    set found [figures_of startup startup_reordered.data]
    list [near [dict get $found settle_us] 79.9] [near [dict get $found peak_ua] 3.0]
} -result {1 1}

test testmode-errors "readings outside 1 % of the selected pixel's own current" -body {
    set found [figures_of testmode testmode_known.txt]
    list [dict get $found errors] [near [dict get $found worst_error_pct] -2.0]
} -result {2 1}

test testmode-reordered "worst by magnitude, with its sign, in the other order" -body {
    near [dict get [figures_of testmode testmode_reordered.txt] worst_error_pct] 2.0
} -result 1

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

foreach {name bench file} {
    missing-file vf no_such_file.txt
    garbled-number vf garbled_number.txt
    not-a-number vf garbled_nan.txt
    short-line settling garbled_line.txt
    wrong-bench vf wrong_bench.txt
    missing-record droop wrong_bench.txt
    missing-pixels column column_short.txt
    copier-no-code1 copier copier_no_code1.txt
    copier-unsettled copier copier_unsettled.txt
    copier-unchecked copier copier_unchecked.txt
    copier-no-write copier copier_no_write.txt
    copier-data-still copier copier_data_still.txt
    copier-latch-kept copier copier_latch_kept.txt
    monitor-no-display monitor monitor_no_display.txt
    monitor-no-code63 monitor monitor_no_code63.txt
    monitor-display-orphan monitor monitor_display_orphan.txt
    monitor-display-twice monitor monitor_display_twice.txt
    tile-no-code8 tile tile_no_code8.txt
    tile-twice tile tile_twice.txt
    startup-missing-file startup no_such_file.data
    startup-garbled startup startup_garbled.data
    startup-missing-column startup startup_no_column.data
    startup-backwards startup startup_backwards.data
    startup-unsettled startup startup_drifting.data
    startup-negative startup startup_negative.data
    startup-warm startup startup_warm.data
    testmode-row-twice testmode testmode_twice.txt
    testmode-short testmode testmode_short.txt
    testmode-stale-strobe testmode testmode_stale.txt
    testmode-unselected testmode testmode_unselected.txt
    testmode-garbled testmode testmode_garbled.txt
    recovery-no-col recovery recovery_no_col.txt
    recovery-not-a-code recovery recovery_not_code.txt
    dac-codes-missing-code dac_codes dac_codes_no_code16.txt
    dac-codes-twice dac_codes dac_codes_twice.txt
    dac-codes-lost-bias dac_codes dac_codes_lost_bias.txt
    dac-codes-garbled dac_codes dac_codes_garbled.txt
    dac-codes-missing-file dac_codes no_such_file.txt
    supply-missing-code supply supply_no_code32.txt
    supply-garbled supply supply_garbled.txt
    supply-twice supply supply_twice.txt
    supply-wrong-step supply supply_wrong_step.txt
    supply-wrong-case supply supply_wrong_case.txt
    supply-missing-file supply no_such_file.txt
    offset-missing-side offset offset_no_high.txt
    offset-mixed-steps offset offset_mixed_steps.txt
    offset-no-dac-current offset offset_no_dac.txt
    offset-not-a-code offset offset_not_code.txt
    offset-short offset offset_short.txt
} {
    test fails-$name "a bad input exits non-zero and prints no figure" -body {
        set status [catch {exec tclsh $script $bench [file join $cases $file]} output]
        list $status [regexp { = } $output]
    } -result {1 0}
}

cleanupTests
