#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl    datasheet plots from the curve runs
# ---------------------------------------------------------------------------
# Usage: tclsh doc/plots.tcl [CURVES_FOLDER [IMAGES_FOLDER]]
# Reads the tables that `make curves` leaves in build/curves and draws them
# with gnuplot into doc/images. Every curve but the DAC linearity comes from
# the extracted pixel with the column edge's schematics (signoff sim at the
# corners named on the plot); the DAC linearity comes from the real-number
# model with the bit weights that the model bench measured at each corner.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

namespace eval plots {
    variable colours {tt "#1f4e9c" ss "#b03a2e" ff "#2e8b57" sf "#d68910" fs "#7d3c98"}
    variable width   640
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# rows of a curve table, without its comment line; at least one
proc plots::read_table {path columns} {
    if {![file readable $path]} {
        error "no table $path (run make curves first)"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line $lines {
        if {[string match "#*" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "unparsed line in $path: '$line'"
        }
        lappend rows $words
    }
    if {![llength $rows]} {
        error "no rows in $path"
    }
    return $rows
}

# gnuplot data block NAME of columns X and Y of the rows whose first word
# is CORNER, sorted by X
proc plots::block {name rows corner x y} {
    set points {}
    foreach row $rows {
        if {[lindex $row 0] eq $corner} {
            lappend points [list [lindex $row $x] [lindex $row $y]]
        }
    }
    if {![llength $points]} {
        error "no rows for corner $corner"
    }
    set lines [list "\$$name << EOD"]
    foreach point [lsort -real -index 0 $points] {
        lappend lines [join $point " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plots::corners {rows} {
    lsort -unique [lmap row $rows {lindex $row 0}]
}

# ---------------------------------------------------------------------------
# gnuplot
# ---------------------------------------------------------------------------

proc plots::gnuplot_ready {} {
    if {[auto_execok gnuplot] ne {}} {
        return
    }
    puts "installing gnuplot-nox"
    exec apt-get update -q >@ stdout 2>@ stderr
    exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox >@ stdout 2>@ stderr

    # auto_execok remembers the first look-up
    auto_reset
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is missing after its installation"
    }
}

proc plots::draw {path script {height 400}} {
    variable width
    set header [list \
        "set terminal pngcairo size $width,$height font 'DejaVu Sans,10'" \
        "set output '$path'" \
        "set grid lc rgb '#d0d0d0'" \
        "set key top right"]
    set channel [open "|gnuplot 2>@1" w]
    puts $channel [join [concat $header [list $script]] \n]
    close $channel
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    puts "wrote $path"
}

# one line with points for each corner of the rows
proc plots::by_corner {name rows x y} {
    variable colours
    set blocks {}
    set lines {}
    foreach corner [corners $rows] {
        lappend blocks [block ${name}_$corner $rows $corner $x $y]
        set colour [expr {[dict exists $colours $corner] ? [dict get $colours $corner] : "black"}]
        lappend lines "\$${name}_$corner using 1:2 with linespoints pt 7 ps 0.6 lc rgb '$colour' title '$corner'"
    }
    return [list [join $blocks \n] "plot [join $lines {, }]"]
}

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

proc plots::copier {curves images} {
    set rows [read_table [file join $curves copier.txt] 3]
    lassign [by_corner copier $rows 1 2] blocks plot
    draw [file join $images copier_error.png] [join [list $blocks \
        "set title 'Copier error against code, vf = 3.0 V (extracted pixel, make curves-copier)'" \
        "set xlabel 'DAC code'" "set ylabel 'LED current against DAC current (%)'" \
        "set xrange \[0:64\]" $plot] \n]
}

proc plots::vf {curves images} {
    set rows [read_table [file join $curves vf.txt] 4]
    lassign [by_corner vf $rows 1 3] blocks plot
    draw [file join $images led_vf.png] [join [list $blocks \
        "set title 'LED current change against forward voltage, code 32 (extracted pixel, make curves-vf)'" \
        "set xlabel 'LED forward voltage at 1 uA (V)'" "set ylabel 'change from vf = 2.5 V (%)'" \
        "set key bottom left" $plot] \n]
}

proc plots::held {curves images} {
    set rows [read_table [file join $curves held.txt] 3]
    lassign [by_corner held $rows 1 2] blocks plot
    set plot [string map {"with linespoints pt 7 ps 0.6" "with lines lw 1.5"} $plot]
    draw [file join $images held_frame.png] [join [list $blocks \
        "set title 'LED current over a held frame, code 32, 70 C (extracted pixel, make curves-held)'" \
        "set xlabel 'time in the droop bench (ms), gate sampled at 0.12 ms'" "set ylabel 'change from 0.14 ms (%)'" \
        "set key bottom left" $plot] \n]
}

# vtest 3.0 V as one line a corner, the other vtest values as points
proc plots::monitor {curves images} {
    variable colours
    set rows [read_table [file join $curves monitor.txt] 4]
    set corners [corners $rows]
    set blocks {}
    set lines {}
    foreach corner $corners {
        set chosen [lmap row $rows {
            if {[lindex $row 2] != 3.0} continue
            list [lindex $row 0] [lindex $row 1] [lindex $row 3]
        }]
        lappend blocks [block monitor_$corner $chosen $corner 1 2]
        set colour [expr {[dict exists $colours $corner] ? [dict get $colours $corner] : "black"}]
        lappend lines "\$monitor_$corner using 1:2 with linespoints pt 7 ps 0.6 lc rgb '$colour' title '$corner, vtest 3.0 V'"
    }
    foreach vtest {2.5 3.5} symbol {6 8} {
        set name monitor_[string map {. _} $vtest]
        set points [list "\$$name << EOD"]
        foreach row $rows {
            if {[lindex $row 2] == $vtest} {
                lappend points "[lindex $row 1] [lindex $row 3]"
            }
        }
        if {[llength $points] == 1} {
            continue
        }
        lappend points EOD
        lappend blocks [join $points \n]
        lappend lines "\$$name using 1:2 with points pt $symbol ps 1.0 lc rgb 'black' title 'vtest $vtest V'"
    }
    set corner_names [join $corners ", "]
    draw [file join $images monitor_error.png] [join [list [join $blocks \n] \
        "set title 'Monitor error against code, 70 C (extracted pixel, make curves-monitor)'" \
        "set xlabel 'DAC code of the selected pixel'" "set ylabel 'mon against pixel current (%)'" \
        "set xrange \[0:64\]" "set key below horizontal" "plot [join $lines {, }]"] \n]
}

# linearity_CORNER.txt of each corner: INL above, DNL below
proc plots::linearity {curves images} {
    variable colours
    set paths [lsort [glob -nocomplain -directory $curves linearity_*.txt]]
    if {![llength $paths]} {
        error "no linearity table in $curves (run make curves-linearity first)"
    }
    set blocks {}
    set inl {}
    set dnl {}
    foreach path $paths {
        regexp {linearity_([a-z]+)\.txt$} $path -> corner
        set colour [expr {[dict exists $colours $corner] ? [dict get $colours $corner] : "black"}]
        set integral [list "\$inl_$corner << EOD"]
        set differential [list "\$dnl_$corner << EOD"]
        foreach row [read_table $path 4] {
            lassign $row code current value step
            lappend integral "$code $value"
            if {$step ne "-"} {
                lappend differential "$code $step"
            }
        }
        lappend integral EOD
        lappend differential EOD
        lappend blocks [join $integral \n] [join $differential \n]
        lappend inl "\$inl_$corner using 1:2 with steps lw 1.2 lc rgb '$colour' title '$corner'"
        lappend dnl "\$dnl_$corner using 1:2 with points pt 7 ps 0.5 lc rgb '$colour' title '$corner'"
    }
    draw [file join $images dac_linearity.png] [join [list [join $blocks \n] \
        "set multiplot layout 2,1 title 'DAC INL and DNL from the measured bit weights (model, make curves-linearity)'" \
        "set xrange \[0:64\]" "set key outside right" "set ylabel 'INL (LSB)'" "unset xlabel" \
        "plot [join $inl {, }]" \
        "set xlabel 'DAC code'" "set ylabel 'DNL (LSB)'" \
        "plot [join $dnl {, }]" "unset multiplot"] \n] 520
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    set curves [file join $root build curves]
    set images [file join $root doc images]
    if {[llength $argv] > 0} {
        set curves [lindex $argv 0]
    }
    if {[llength $argv] > 1} {
        set images [lindex $argv 1]
    }
    if {[catch {
        foreach {table columns} {copier.txt 3 vf.txt 4 held.txt 3 monitor.txt 4} {
            plots::read_table [file join $curves $table] $columns
        }
        if {![llength [glob -nocomplain -directory $curves linearity_*.txt]]} {
            error "no linearity table in $curves (run make curves-linearity first)"
        }
        plots::gnuplot_ready
        file mkdir $images
        foreach plot {copier vf held monitor linearity} {
            plots::$plot $curves $images
        }
    } message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
