# ---------------------------------------------------------------------------
# capm10.test    capm.10 check on small Magic layouts
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout capm10.tcl]
set cases   [file join $root tests cases]
set build   [file join $root build tests capm10]
set checker [file join $root layout capm10.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
array set built {}

# Magic draws a case into build/tests/capm10, once a run
proc layout_of {name} {
    global build cases magicrc built
    set gds $name.gds
    if {[info exists built($name)]} {
        return $gds
    }
    file mkdir $build
    file delete [file join $build $gds]
    exec magic -dnull -noconsole -rcfile $magicrc [file join $cases $name.tcl] \
        </dev/null >[file join $build $name.log] 2>@1
    if {![file exists [file join $build $gds]]} {
        error "Magic wrote no $gds"
    }
    set built($name) 1
    return $gds
}

# The check's exit status and printed lines, run in build/tests/capm10
proc check {args} {
    global build checker
    set here [pwd]
    cd $build
    set code [catch {exec tclsh $checker {*}$args 2>@1} output options]
    cd $here
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $error 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return "exit $code\n$output"
}

# ---------------------------------------------------------------------------
# Straddles
# ---------------------------------------------------------------------------

test capm10-nwell-edge "a capacitor across an n-well edge" -body {
    check [layout_of capm10_nwell_edge]
} -result "exit 1
capm10_nwell_edge.gds: 1 straddle, 1 capacitor
    nwell  under capm   at 0.000 0.000 10.000 10.000 um, shared 0.000 0.000 5.000 10.000 um"

test capm10-lines "a poly line ending under the capacitor, a metal 1 line across it" -body {
    check [layout_of capm10_lines]
} -result "exit 1
capm10_lines.gds: 2 straddles, 1 capacitor
    poly   under capm   at 0.000 0.000 10.000 10.000 um, shared 0.000 4.800 6.000 5.200 um
    met1   under capm   at 0.000 0.000 10.000 10.000 um, shared 0.000 2.000 10.000 2.500 um"

test capm10-island "a metal 1 island wholly under the capacitor" -body {
    check [layout_of capm10_island]
} -result "exit 1
capm10_island.gds: 1 straddle, 1 capacitor
    met1   under capm   at 0.000 0.000 10.000 10.000 um, shared 4.000 4.000 6.000 6.000 um"

test capm10-cap2m "cap2m across diffusion, tap and local interconnect" -body {
    check [layout_of capm10_cap2m]
} -result "exit 1
capm10_cap2m.gds: 3 straddles, 1 capacitor
    diff   under cap2m  at 0.000 0.000 10.000 10.000 um, shared 0.000 1.000 3.000 2.000 um
    tap    under cap2m  at 0.000 0.000 10.000 10.000 um, shared 7.000 0.000 8.000 3.000 um
    li1    under cap2m  at 0.000 0.000 10.000 10.000 um, shared 0.000 8.000 10.000 8.500 um"

test capm10-two-caps "only the capacitor across the well's edge straddles it" -body {
    check [layout_of capm10_two_caps]
} -result "exit 1
capm10_two_caps.gds: 1 straddle, 2 capacitors
    nwell  under capm   at 20.000 0.000 30.000 10.000 um, shared 20.000 0.000 25.000 10.000 um"

# ---------------------------------------------------------------------------
# Passes
# ---------------------------------------------------------------------------

test capm10-in-nwell "a capacitor wholly inside an n-well" -body {
    check [layout_of capm10_in_nwell]
} -result "exit 0
capm10_in_nwell.gds: 0 straddles, 1 capacitor"

test capm10-plate "a capacitor wholly over a metal 1 plate" -body {
    check [layout_of capm10_plate]
} -result "exit 0
capm10_plate.gds: 0 straddles, 1 capacitor"

test capm10-split-plate "plate halves from two cells count as one plate" -body {
    check [layout_of capm10_split_plate]
} -result "exit 0
capm10_split_plate.gds: 0 straddles, 1 capacitor"

test capm10-flush "a shape of exactly the capacitor's area" -body {
    check [layout_of capm10_flush]
} -result "exit 0
capm10_flush.gds: 0 straddles, 1 capacitor"

test capm10-touching "shapes touching the capacitor's edges and corner" -body {
    check [layout_of capm10_touching]
} -result "exit 0
capm10_touching.gds: 0 straddles, 1 capacitor"

# ---------------------------------------------------------------------------
# Several files
# ---------------------------------------------------------------------------

test capm10-pass-and-fail "one straddling file fails the run, both are printed" -body {
    check [layout_of capm10_plate] [layout_of capm10_island]
} -result "exit 1
capm10_plate.gds: 0 straddles, 1 capacitor
capm10_island.gds: 1 straddle, 1 capacitor
    met1   under capm   at 0.000 0.000 10.000 10.000 um, shared 4.000 4.000 6.000 6.000 um"

test capm10-error-first "a file that cannot be checked does not stop the next" -body {
    check missing.gds [layout_of capm10_island] [layout_of capm10_plate]
} -result "exit 2
missing.gds: cannot check: cannot read missing.gds
capm10_island.gds: 1 straddle, 1 capacitor
    met1   under capm   at 0.000 0.000 10.000 10.000 um, shared 4.000 4.000 6.000 6.000 um
capm10_plate.gds: 0 straddles, 1 capacitor"

# ---------------------------------------------------------------------------
# Files that cannot be checked
# ---------------------------------------------------------------------------

test capm10-no-cap "a layout with no capacitor is an error" -body {
    check [layout_of capm10_no_cap]
} -result "exit 2
capm10_no_cap.gds: cannot check: no MIM capacitor"

test capm10-no-mim "a block drawn without a capacitor holds none" -body {
    check [layout_of capm10_plate] --no-mim [layout_of capm10_no_cap]
} -result "exit 0
capm10_plate.gds: 0 straddles, 1 capacitor
capm10_no_cap.gds: 0 straddles, 0 capacitors"

test capm10-no-mim-found "a capacitor in a block drawn without one is an error" -body {
    check --no-mim [layout_of capm10_plate]
} -result "exit 2
capm10_plate.gds: cannot check: 1 MIM capacitor where none is drawn"

test capm10-missing "a missing file is an error" -body {
    check missing.gds
} -result "exit 2
missing.gds: cannot check: cannot read missing.gds"

test capm10-not-gds "a file that is not GDS is an error" -setup {
    file mkdir $build
    set channel [open [file join $build garbled.gds] w]
    puts $channel "not a layout"
    close $channel
} -body {
    check garbled.gds
} -match glob -result "exit 2
garbled.gds: cannot check: KLayout failed on garbled.gds: *unknown format*"

test capm10-no-files "no file given is an error" -body {
    check
} -result "exit 2
usage: tclsh capm10.tcl FILE.gds ... \[--no-mim FILE.gds ...\]"

test capm10-no-files-after-flag "a flag alone is no file" -body {
    check --no-mim
} -result "exit 2
usage: tclsh capm10.tcl FILE.gds ... \[--no-mim FILE.gds ...\]"

# ---------------------------------------------------------------------------
# KLayout's report
# ---------------------------------------------------------------------------

test capm10-parse "capacitors and straddles with their boxes" -body {
    capm10::parse "capm10 capacitor cap2m 0.000 0.000 10.000 10.000
capm10 straddle cap2m tap 0.000 0.000 10.000 10.000 7.000 0.000 8.000 3.000
capm10 done"
} -result {{{cap2m {0.000 0.000 10.000 10.000}}} {{cap2m tap {0.000 0.000 10.000 10.000} {7.000 0.000 8.000 3.000}}}}

test capm10-parse-garbled "an unknown line is an error" -body {
    capm10::parse "capm10 capacitor capm 0.000 0.000 10.000 10.000
Warning: something
capm10 done"
} -returnCodes error -result "unparsed line from KLayout: 'Warning: something'"

test capm10-parse-layer "a straddle on a layer outside the rule is an error" -body {
    capm10::parse "capm10 capacitor capm 0.000 0.000 10.000 10.000
capm10 straddle capm met2 0.000 0.000 10.000 10.000 0.000 0.000 5.000 10.000
capm10 done"
} -returnCodes error -match glob -result "unparsed line from KLayout: *met2*"

test capm10-parse-number "a box that is not numbers is an error" -body {
    capm10::parse "capm10 capacitor capm nan 0.000 10.000 10.000
capm10 done"
} -returnCodes error -match glob -result "unparsed line from KLayout: *nan*"

test capm10-parse-no-end "a report cut short is an error" -body {
    capm10::parse "capm10 capacitor capm 0.000 0.000 10.000 10.000"
} -returnCodes error -result "KLayout's report has no end"

test capm10-parse-after-end "a line after the end is an error" -body {
    capm10::parse "capm10 capacitor capm 0.000 0.000 10.000 10.000
capm10 done
capm10 straddle capm met1 0.000 0.000 10.000 10.000 4.000 4.000 6.000 6.000"
} -returnCodes error -match glob -result "line after the end of KLayout's report:*"

test capm10-parse-empty "no report is an error" -body {
    capm10::parse ""
} -returnCodes error -result "no report from KLayout"

test capm10-parse-no-cap "a report with no capacitor is an error" -body {
    capm10::parse "capm10 done"
} -returnCodes error -result "no MIM capacitor"

cleanupTests
