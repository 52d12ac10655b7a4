# ---------------------------------------------------------------------------
# model_bench.test    known answers of the model bench
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model.tcl]

proc records {name bench} {
    global cases
    figures::read_measured [file join $cases $name] $bench
}

proc text_of {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc all_near {values expected} {
    foreach value $values reference $expected {
        if {![near $value $reference]} {
            return 0
        }
    }
    return [expr {[llength $values] == [llength $expected]}]
}

proc complete_parameters {} {
    set values {}
    foreach bit {0 1 2 3 4 5} {
        dict set values dac_bit${bit}_ua [expr {0.03125 * (1 << $bit)}]
    }
    dict set values copier_error_code8_pct 0.5
    dict set values copier_error_code63_pct -0.25
    dict set values droop_pct_per_ms -0.01
    dict set values monitor_gain 0.995
    dict set values monitor_offset_ua 0.001
    return $values
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test copier-sign "LED against DAC, signed, and the mean column voltage" -body {
    all_near [model::copier [records model_bench_copier_known.txt copier]] {2.0 -2.0 3.6}
} -result 1

test copier-order "the same errors in the other order" -body {
    all_near [model::copier [records model_bench_copier_reordered.txt copier]] {2.0 -2.0 3.6}
} -result 1

test droop-rate "a falling current is a negative rate per ms" -body {
    near [model::droop_rate [records model_bench_droop_falling.txt droop]] -0.2
} -result 1

test monitor-fit "gain and offset in uA through two points" -body {
    all_near [model::monitor_fit [records model_bench_monitor_known.txt monitor]] {0.99 0.01}
} -result 1

test monitor-order "the same line in the other order" -body {
    all_near [model::monitor_fit [records model_bench_monitor_reordered.txt monitor]] {0.99 0.01}
} -result 1

test bits-ua "six bit currents in uA, bit 0 first" -body {
    all_near [model::bits [records model_bench_bits_known.txt bits]] {0.031 0.063 0.125 0.25 0.5 1.0}
} -result 1

test outputs-read "the three model outputs" -body {
    set found [model::read_outputs [text_of model_bench_outputs_known.txt]]
    list [near [dict get $found model_iled_code32_ua] 1.012] [near [dict get $found model_inl_lsb] -0.21] \
        [near [dict get $found model_dnl_lsb] 0.08]
} -result {1 1 1}

test agreement-sign "model above the transistors is positive" -body {
    list [near [model::agreement_pct 1.02 1.0] 2.0] [near [model::agreement_pct 1.0 1.02] -1.96078]
} -result {1 1}

test parameters-file "every parameter once, one name and value a line" -body {
    set path [makeFile {} model_parameters.txt]
    model::write_parameters $path [complete_parameters]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names {}
    foreach line $lines {
        lassign $line name value
        lappend names $name
    }
    list [llength $lines] [lsort -unique $names] [near [lindex [lindex $lines 5] 1] 1.0]
} -result [list 11 [lsort {dac_bit0_ua dac_bit1_ua dac_bit2_ua dac_bit3_ua dac_bit4_ua dac_bit5_ua
    copier_error_code8_pct copier_error_code63_pct droop_pct_per_ms monitor_gain monitor_offset_ua}] 1]

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

foreach {name script} {
    copier-no-code63 {model::copier [records model_bench_copier_no_code63.txt copier]}
    copier-twice {model::copier [records model_bench_copier_twice.txt copier]}
    copier-missing-file {model::copier [records no_such_file.txt copier]}
    droop-backwards {model::droop_rate [records model_bench_droop_backwards.txt droop]}
    droop-wrong-bench {model::droop_rate [records model_bench_copier_known.txt droop]}
    monitor-equal {model::monitor_fit [records model_bench_monitor_equal.txt monitor]}
    bits-missing {model::bits [records model_bench_bits_missing.txt bits]}
    bits-garbled {model::bits [records model_bench_bits_garbled.txt bits]}
    outputs-missing {model::read_outputs [text_of model_bench_outputs_missing.txt]}
    outputs-garbled {model::read_outputs [text_of model_bench_outputs_garbled.txt]}
    outputs-twice {model::read_outputs [text_of model_bench_outputs_twice.txt]}
    agreement-no-current {model::agreement_pct 1.0 0.0}
    parameters-missing {model::write_parameters [makeFile {} model_missing.txt] [dict remove [complete_parameters] droop_pct_per_ms]}
    parameters-unknown {model::write_parameters [makeFile {} model_unknown.txt] [dict replace [complete_parameters] gain_pct 1]}
    parameters-nan {model::write_parameters [makeFile {} model_nan.txt] [dict replace [complete_parameters] monitor_gain nan]}
} {
    test fails-$name "a bad input is an error" -body {
        catch $script
    } -result 1
}

test fails-no-run "outside a sign-off run the bench exits non-zero and prints no figure" -body {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
        tclsh [file join $root benches model.tcl]} output]
    list $status [regexp { = } $output]
} -result {1 0}

cleanupTests
