#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# capm10.tcl    capm.10 check of built GDS files
# ---------------------------------------------------------------------------
# Usage: tclsh layout/capm10.tcl FILE.gds ... [--no-mim FILE.gds ...]
# Exits 1 when a MIM capacitor straddles n-well, diffusion, tap, poly, local
# interconnect or metal 1, and 2 when a file cannot be checked or holds no
# MIM capacitor. Files after --no-mim are blocks drawn without one, which
# must hold none.

namespace eval capm10 {
    variable deck [file join [file dirname [file normalize [info script]]] capm10.drc]
}

# ---------------------------------------------------------------------------
# KLayout's report
# ---------------------------------------------------------------------------

proc capm10::klayout_report {path} {
    variable deck
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    if {[catch {exec klayout -b -r $deck -rd input=[file normalize $path] 2>@1} output]} {
        error "KLayout failed on $path: $output"
    }
    return $output
}

# A list of capacitors and a list of straddles, each with its boxes in um
proc capm10::parse {text {none 0}} {
    if {[string trim $text] eq ""} {
        error "no report from KLayout"
    }
    set number {(-?[0-9]+\.[0-9]+)}
    set box "$number $number $number $number"
    set capacitors {}
    set straddles {}
    set done 0
    foreach line [split [string trimright $text \n] \n] {
        if {$done} {
            error "line after the end of KLayout's report: '$line'"
        }
        if {[regexp "^capm10 capacitor (capm|cap2m) $box\$" $line -> layer x1 y1 x2 y2]} {
            lappend capacitors [list $layer [list $x1 $y1 $x2 $y2]]
        } elseif {[regexp "^capm10 straddle (capm|cap2m) (nwell|diff|tap|poly|li1|met1) $box $box\$" \
                       $line -> cap layer x1 y1 x2 y2 u1 v1 u2 v2]} {
            lappend straddles [list $cap $layer [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2]]
        } elseif {$line eq "capm10 done"} {
            set done 1
        } else {
            error "unparsed line from KLayout: '$line'"
        }
    }
    if {!$done} {
        error "KLayout's report has no end"
    }
    if {$none && [llength $capacitors] > 0} {
        error "[count [llength $capacitors] {MIM capacitor}] where none is drawn"
    }
    if {!$none && [llength $capacitors] == 0} {
        error "no MIM capacitor"
    }
    return [list $capacitors $straddles]
}

# ---------------------------------------------------------------------------
# Lines printed
# ---------------------------------------------------------------------------

proc capm10::count {number word} {
    if {$number == 1} {
        return "1 $word"
    }
    return "$number ${word}s"
}

proc capm10::lines {path capacitors straddles} {
    set lines [list "$path: [count [llength $straddles] straddle],\
        [count [llength $capacitors] capacitor]"]
    foreach straddle $straddles {
        lassign $straddle cap layer box shared
        lappend lines [format "    %-5s  under %-5s  at %s um, shared %s um" \
            $layer $cap [join $box " "] [join $shared " "]]
    }
    return $lines
}

# Every file is checked, and the worst outcome sets the exit status
proc capm10::main {paths} {
    if {[llength [lsearch -all -inline -not -exact $paths --no-mim]] == 0} {
        puts "usage: tclsh capm10.tcl FILE.gds ... \[--no-mim FILE.gds ...\]"
        return 2
    }
    set status 0
    set none 0
    foreach path $paths {
        if {$path eq "--no-mim"} {
            set none 1
            continue
        }
        if {[catch {parse [klayout_report $path] $none} result]} {
            puts "$path: cannot check: $result"
            set status 2
            continue
        }
        lassign $result capacitors straddles
        puts [join [lines $path $capacitors $straddles] \n]
        if {[llength $straddles] > 0 && $status == 0} {
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file tail $argv0] eq "capm10.tcl"} {
    exit [capm10::main $argv]
}
