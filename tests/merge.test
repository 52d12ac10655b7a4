# ---------------------------------------------------------------------------
# merge.test    known answers of the parallel-device merge
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout merge_devices.tcl]
set cases [file join $root tests cases]
set output [file join [temporaryDirectory] merged.spice]

proc merged {name} {
    global script cases output
    file delete $output
    exec tclsh $script [file join $cases $name] $output
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc value {line key} {
    foreach word $line {
        if {[regexp "^$key=(\\S+)$" $word -> found]} {
            return $found
        }
    }
    return {}
}

test merge-parallel "equal fingers merge into one, ends in either order, areas averaged" -body {
    set line [device [merged merge_known.spice] X0]
    list [lrange $line 0 5] [value $line m] [value $line mult] [value $line ad] [value $line pd] \
        [value $line w] [value $line l]
} -result {{X0 d g s vss sky130_fd_pr__nfet_g5v0d10v5} 3 3 0.2 2 0.42 20}

test merge-apart "other widths, other nets, capacitors and the MIM stay apart" -body {
    set lines [merged merge_known.spice]
    list [llength [device $lines X1]] [llength [device $lines X2]] [value [device $lines X3] w] \
        [value [device $lines X3] m] [lrange [device $lines X4] 1 4] [device $lines X5] [device $lines C0]
} -result {0 0 0.84 {} {d g n vss} {X5 g d sky130_fd_pr__cap_mim_m3_1 l=11 w=11} {C0 d g 1e-16}}

test merge-counted "a device that already counts two adds two, a continuation joins its line" -body {
    set line [device [merged merge_counted.spice] X0]
    list [value $line m] [value $line l]
} -result {3 1.2}

foreach {name file} {
    missing no_such_file.spice
    garbled merge_garbled.spice
    unended merge_unended.spice
    no-device merge_no_device.spice
} {
    test merge-fails-$name "a bad netlist exits non-zero and writes nothing" -body {
        file delete $output
        set status [catch {exec tclsh $script [file join $cases $file] $output}]
        list $status [file exists $output]
    } -result {1 0}
}

cleanupTests
