# ---------------------------------------------------------------------------
# leakage.test    junction leakage against the kit's own figures
# ---------------------------------------------------------------------------
# ngspice's default gmin (1e-12 S) leaks hundreds of times more than the kit's
# junctions, and a device with no drain area leaks nothing. This test holds
# the configuration's gmin to a droop that the kit's junction parameters
# predict within a factor of 2.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# gmin as the sign-off configuration sets it
proc configured_gmin {} {
    global root
    set channel [open [file join $root signoff column.toml]]
    set text [read $channel]
    close $channel
    if {![regexp {(?m)^options\s*=\s*"[^"]*\mgmin=(\S+?)[\s"]} $text -> gmin]} {
        error "no gmin in the configuration's spice options"
    }
    return $gmin
}

# BSIM4 saturation current density at temperature, from the kit's figures for
# pfet_g5v0d10v5: jss 2.1483e-5 A/m^2, njs 1.3632, xtis 10, tnom 30 C
proc kit_jss {celsius} {
    set boltzmann 8.617333e-5
    set nominal [expr {30.0 + 273.15}]
    set kelvin [expr {$celsius + 273.15}]
    set gap_nominal [expr {1.16 - 7.02e-4 * $nominal ** 2 / ($nominal + 1108.0)}]
    set gap [expr {1.16 - 7.02e-4 * $kelvin ** 2 / ($kelvin + 1108.0)}]
    set exponent [expr {($gap_nominal / ($boltzmann * $nominal) - $gap / ($boltzmann * $kelvin)
                         + 10.0 * log($kelvin / $nominal)) / 1.3632}]
    return [expr {2.1483e-5 * exp($exponent)}]
}

test leakage-kit-density "the typed-in density rises about 100 times to 70 C" -body {
    set ratio [expr {[kit_jss 70] / [kit_jss 30]}]
    expr {$ratio > 80 && $ratio < 200}
} -result 1

test leakage-droop "16.7 ms droop of a 10 um^2 diffusion on 230 fF at 70 C" -body {
    global root
    set folder [file join [tcltest::temporaryDirectory] leakage_run]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel "* junction leakage, models and options"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".option gmin=[configured_gmin]"
    puts $channel ".temp 70"
    puts $channel ".include [file join $root tests cases junction_leakage.sp]"
    close $channel
    exec sh -c "cd $folder && ngspice -b deck.sp > run.log 2>&1"
    set channel [open [file join $folder leakage_measured.txt]]
    lassign [regexp -all -inline {\S+} [read $channel]] key start end
    close $channel
    set measured [expr {($end - $start) * 230e-15 / 16.6e-3}]
    set expected [expr {[kit_jss 70] * 10e-12}]
    set ratio [expr {$measured / $expected}]
    puts "junction leakage: measured [format %.3g $measured] A, kit [format %.3g $expected] A, ratio [format %.2f $ratio]"
    expr {$ratio > 0.5 && $ratio < 2.0}
} -result 1

cleanupTests
