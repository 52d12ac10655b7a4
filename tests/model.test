# ---------------------------------------------------------------------------
# model.test    known answers and bad inputs of the column model
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root model run_model.tcl]
set cases [file join $root tests cases]

proc model_figures {name} {
    global runner cases
    set output [exec tclsh $runner [file join $cases $name] 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set found $key $value
        }
    }
    return $found
}

# The model prints seven significant digits.
proc near {value expected} {
    expr {abs($value - $expected) <= 2e-6 * max(1.0, abs($expected))}
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test model-known "code 32 copy, INL and DNL of the hand-computed case" -body {
    set found [model_figures model_known.txt]
    list [near [dict get $found model_iled_code32_ua] [expr {1.0 - 1.0 / 300}]] \
        [near [dict get $found model_inl_lsb] -0.25] \
        [near [dict get $found model_dnl_lsb] [expr {2.0 / 7}]]
} -result {1 1 1}

test model-reordered "order, comments and blank lines do not matter" -body {
    set found [model_figures model_reordered.txt]
    list [near [dict get $found model_iled_code32_ua] [expr {1.0 - 1.0 / 300}]] \
        [near [dict get $found model_inl_lsb] -0.25] \
        [near [dict get $found model_dnl_lsb] [expr {2.0 / 7}]]
} -result {1 1 1}

# A copier error of the wrong sign gives 1.004007 uA, a 1/I fit 1.007542 uA
# and a doubled bit 5 moves every figure.
test model-signs "copier errors of opposite sign and a heavy bit 5" -body {
    set found [model_figures model_signs.txt]
    list [near [dict get $found model_iled_code32_ua] 1.005993] \
        [near [dict get $found model_inl_lsb] -1.5] \
        [near [dict get $found model_dnl_lsb] 3.0]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Behaviour in display, test and ping-pong use
# ---------------------------------------------------------------------------

# failures that the behaviour bench counts with a parameter file
proc behaviour_failures {name} {
    global root cases
    set work [file join $root build tests model_behaviour]
    file mkdir $work
    exec iverilog -g2012 -o [file join $work behaviour.vvp] [file join $root model column.sv] \
        [file join $cases model_behaviour.sv] 2>@1
    set output [exec vvp -n [file join $work behaviour.vvp] +parameters=[file join $cases $name] 2>@1]
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
        error "no failure count:\n$output"
    }
    return $failures
}

test model-behaviour "PWM latch, droop, monitor settling and gain, ping-pong" -body {
    behaviour_failures model_behaviour.txt
} -result 0

test model-behaviour-wrong "the same checks fail with other parameters" -body {
    expr {[behaviour_failures model_signs.txt] > 0}
} -result 1

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

foreach {name file} {
    missing-file    no_such_file.txt
    garbled-value   model_garbled.txt
    not-a-number    model_nan.txt
    no-value        model_no_value.txt
    extra-word      model_extra_word.txt
    missing-name    model_missing.txt
    repeated-name   model_repeated.txt
    unknown-name    model_unknown.txt
    zero-bit        model_zero_bit.txt
} {
    test model-fails-$name "a bad parameter file exits non-zero and prints no figure" -body {
        set status [catch {exec tclsh $runner [file join $cases $file]} output]
        list $status [regexp { = } $output]
    } -result {1 0}
}

test model-fails-no-argument "the runner needs a parameter file" -body {
    set status [catch {exec tclsh $runner} output]
    list $status [regexp { = } $output]
} -result {1 0}

cleanupTests
