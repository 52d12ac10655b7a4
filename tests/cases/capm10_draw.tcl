# ---------------------------------------------------------------------------
# capm10_draw.tcl    drawing helpers for the capm.10 test layouts
# ---------------------------------------------------------------------------
# Sourced by each capm10_*.tcl case, which Magic runs. Coordinates are in um,
# and every GDS goes to build/tests/capm10 under its case's name.

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build tests capm10]
set drawn {}

drc off
snap internal

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [internal $x] [internal $y]
}

# The top cell, with no cells left over from the last run of this case
proc begin {name} {
    global build case
    set case $name
    file mkdir $build
    cd $build
    file delete {*}[glob -nocomplain $name.mag ${name}_*.mag]
    load $name -silent
}

# A cell of the case's own, drawn by body and placed at the origin
proc subcell {name body} {
    global case
    set cell ${case}_$name
    load $cell -silent
    uplevel 1 $body
    save $cell
    load $case
    place $cell 0 0
}

# A 10 um by 10 um capacitor from the kit's generator (capm or cap2m), with
# its dielectric's lower left corner at x, y. The generator draws the
# dielectric 5.73 um (capm) or 6.345 um (cap2m) left of the cell's origin
# and 5 um below it.
proc capacitor {kind x y} {
    global case drawn
    set generator [dict get {capm cap_mim_m3_1 cap2m cap_mim_m3_2} $kind]
    set offset    [dict get {capm 5.73 cap2m 6.345} $kind]
    set cell ${case}_$kind
    if {$cell ni $drawn} {
        load $cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${generator}_draw \
            [dict merge [sky130::sky130_fd_pr__${generator}_defaults] {w 10 l 10}]
        save $cell
        load $case
        lappend drawn $cell
    }
    place $cell [expr {$x + $offset}] [expr {$y + 5.0}]
}

proc finish {} {
    global build case
    select top cell
    save $case
    gds write [file join $build $case.gds]
    quit -noprompt
}
