# ---------------------------------------------------------------------------
# sequencer.test    the sequencer bench on good and wrong cases
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches sequencer.tcl]
set cases [file join $root tests cases]

proc bench_figures {args} {
    global bench
    set output [exec tclsh $bench {*}$args 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set found $key $value
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

test sequencer-clean "the sequencer on the model passes every check" -body {
    set found [bench_figures]
    list [dict get $found failures] [dict get $found unknown_outputs]
} -result {0 0}

test sequencer-wrong-gain "a 2 % monitor gain fails all sixteen readings" -body {
    dict get [bench_figures -parameters [file join $cases sequencer_gain_high.txt]] failures
} -result 16

test sequencer-unreset "two outputs outside reset are counted" -body {
    dict get [bench_figures -sequencer [file join $cases sequencer_unreset.sv]] unknown_outputs
} -result 2

# ---------------------------------------------------------------------------
# Runs that must fail
# ---------------------------------------------------------------------------

foreach {name option file} {
    no-parameters  -parameters no_such_file.txt
    bad-parameters -parameters model_garbled.txt
    no-sequencer   -sequencer  no_such_file.sv
    not-compiling  -sequencer  sequencer_broken.sv
} {
    test sequencer-fails-$name "a bench that cannot run exits non-zero and prints no figure" -body {
        set status [catch {exec tclsh $bench $option [file join $cases $file]} output]
        list $status [regexp { = } $output]
    } -result {1 0}
}

cleanupTests
