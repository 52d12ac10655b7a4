# ---------------------------------------------------------------------------
# pixel.tcl    Magic layout of the current-copier pixel
# ---------------------------------------------------------------------------
# Coordinates are in um from the cell's lower left corner. Column lines run
# up the cell on metal 2 and row lines across it on metal 3, both from edge
# to edge, so that pixels abut at a 25 um pitch in both directions.

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
file delete {*}[glob -nocomplain *.mag]

drc off
snap internal
source [file join $root layout pixel_tracks.tcl]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via3 $x $y 0.32
}

# substrate or well tap with its contact up to metal 1
proc tap {diffusion contact x y} {
    rect $diffusion [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    square $contact $x $y 0.17
    rect locali [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    mcon $x $y
}

# ---------------------------------------------------------------------------
# Device cells from the kit's generators
# ---------------------------------------------------------------------------
# One cell for each size, centred on its own origin, with no guard ring. The
# pixel draws its own wells and taps.

proc device {name type width length {contact top}} {
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    set top [expr {$contact eq "top"}]
    set parameters [dict merge $defaults \
        [list w $width l $length nf 1 guard 0 topc $top botc [expr {!$top}]]]
    sky130::sky130_fd_pr__${type}_g5v0d10v5_draw $parameters
    save $name
}

device pixel_pfet_w084_l050 pfet 0.84 0.5
device pixel_pfet_w084_l050_low pfet 0.84 0.5 bottom
device pixel_pfet_w042_l050 pfet 0.42 0.5
device pixel_pfet_w042_l100 pfet 0.42 1
device pixel_pfet_w200_l100 pfet 2 1
device pixel_pfet_w100_l400 pfet 1 4
device pixel_nfet_w084_l050 nfet 0.84 0.5

# lower plate of the storage capacitor, its top-plate contact in a strip on
# the west side, which leaves the rest free for the upper capacitor
load pixel_storage -silent
box values 0 0 0 0
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11 ccov +15}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
save pixel_storage

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

load pixel -silent
snap internal

proc place {instance cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [internal $x] [internal $y]
    identify $instance
}

# copier block, upper left: output chain, switches, source
set row_latch  3.0
set row_chain  14.6
set row_switch 18.6
set row_source 22.6

place MMON   pixel_pfet_w084_l050      5.5  $row_chain
place MEN    pixel_pfet_w084_l050_low  7.3  [expr {$row_chain - 0.36}]
place MCAS   pixel_pfet_w200_l100      9.35 $row_chain

# gate switch and its dummy side by side, in one orientation
place MDUMMY pixel_pfet_w042_l050  4.205 $row_switch
place MGATE  pixel_pfet_w084_l050  6.005 $row_switch
place MCOL   pixel_pfet_w084_l050  7.805 $row_switch

place MSRC   pixel_pfet_w100_l400  9.15 $row_source

# latch, lower right: pull-ups beside the write and pull-down devices
place MLP1   pixel_pfet_w042_l100 12.3  $row_latch
place MLP2   pixel_pfet_w042_l100 14.4  $row_latch
place MWR1   pixel_nfet_w084_l050 17.5  $row_latch
place MLN2   pixel_nfet_w084_l050 19.3  $row_latch
place MLN1   pixel_nfet_w084_l050 21.1  $row_latch
place MWR2   pixel_nfet_w084_l050 22.9  $row_latch

# storage capacitor, upper right, over nothing but the column lines
place CSTORE pixel_storage 18.43 17.9

# ---------------------------------------------------------------------------
# Wells and taps
# ---------------------------------------------------------------------------

rect nwell 3.1 13.0 12.0 23.45
rect nwell 11.0 0.5 15.7 4.1
tap mvnsd mvnsc 4.0 $row_source
tap mvnsd mvnsc 13.35 1.25
tap mvpsd mvpsc 20.2 [expr {$row_latch - 1.55}]

# ---------------------------------------------------------------------------
# Column and row lines
# ---------------------------------------------------------------------------

foreach name [array names column] {
    lassign $column($name) x width
    vertical metal2 $x 0 $pitch $width
}

foreach name [array names row] {
    horizontal metal3 $row($name) 0 $pitch 0.5
}

# ---------------------------------------------------------------------------
# Output chain: monl, MMON, led, MEN, d, MCAS, sd
# ---------------------------------------------------------------------------

set y $row_chain
rect metal1 3.4 [expr {$y - 0.5}] 5.22 [expr {$y + 0.2}]
via1 3.6 [expr {$y - 0.15}]
rect metal1 5.78 [expr {$y - 0.5}] 7.02 [expr {$y + 0.2}]
rect metal1 7.58 [expr {$y - 0.5}] 8.82 [expr {$y + 0.2}]
rect metal1 9.88 [expr {$y - 0.5}] 11.65 [expr {$y + 0.2}]

# monitor switch gate down to mon_sel_b
rect metal1 5.34 [expr {$y + 0.5}] 5.66 [expr {$y + 1.09}]
via1 5.5 [expr {$y + 0.9}]
vertical metal2 5.5 [expr {$row(mon_sel_b) - 0.2}] [expr {$y + 1.09}] 0.3
via2 5.5 $row(mon_sel_b)

# cascode gate on vcas
via1 9.65 [expr {$y + 1.14}]

# sd up the east side of the block to the source's drain
vertical metal1 11.5 [expr {$y - 0.5}] [expr {$row_source + 0.3}] 0.3
rect metal1 11.18 [expr {$row_source - 0.4}] 11.65 [expr {$row_source + 0.3}]

# enable gate from below, on qb. qb arrives from the latch on its own riser
# east of the block, so that no latch node runs beside col.
set gate_y [expr {$y - 0.36 - 0.56}]
vertical metal1 7.3 12.75 [expr {$gate_y + 0.1}] 0.3
horizontal metal1 12.9 7.15 11.35 0.3
via1 11.2 12.9

# ---------------------------------------------------------------------------
# LED output: led down to the pad on metal 5
# ---------------------------------------------------------------------------

# The riser steps west below the block, to keep 1.75 um from col.
set led_via 4.75
set led_x   4.8
vertical metal1 6.0 12.5 [expr {$y - 0.3}] 0.3
horizontal metal1 12.65 $led_x 6.15 0.3
vertical metal1 $led_x [expr {$led_via - 0.2}] 12.8 0.3
via1 $led_x $led_via
via2 $led_x $led_via
via3 $led_x $led_via
rect metal4 [expr {$led_x - 0.6}] 3.3 [expr {$led_x + 0.6}] 5.0
via4 $led_x 3.9
rect metal5 $pad(x1) $pad(y1) $pad(x2) $pad(y2)

# ---------------------------------------------------------------------------
# Switch row: MDUMMY, g, MGATE, col, MCOL, d
# ---------------------------------------------------------------------------

set y $row_switch

# dummy: both sides on g, joined under the device
rect metal1 3.695 [expr {$y - 0.75}] 4.715 [expr {$y - 0.39}]
rect metal1 4.485 [expr {$y - 0.35}] 5.725 $y
mcon 5.105 [expr {$y - 0.175}]

rect metal1 6.285 [expr {$y - 0.35}] 7.525 $y
via1 6.905 [expr {$y - 0.175}]
vertical metal1 8.2 [expr {$row_chain + 0.2}] [expr {$y - 0.5}] 0.23

# gate and dummy strobes down to their row lines
rect metal1 4.045 [expr {$y + 0.3}] 4.365 [expr {$y + 0.94}]
via1 4.205 [expr {$y + 0.75}]
vertical metal2 4.205 [expr {$row(prog_dummy) - 0.2}] [expr {$y + 0.94}] 0.3
via2 4.205 $row(prog_dummy)

rect metal1 5.845 [expr {$y + 0.5}] 6.165 [expr {$y + 1.14}]
via1 6.005 [expr {$y + 0.95}]
vertical metal2 6.005 [expr {$row(prog_gate_b) - 0.2}] [expr {$y + 1.14}] 0.3
via2 6.005 $row(prog_gate_b)

# column switch gate, taken right of the device to prog_col_b
rect metal1 7.645 [expr {$y + 0.5}] 7.965 [expr {$y + 1.38}]
rect metal1 7.645 [expr {$y + 1.06}] 8.76 [expr {$y + 1.38}]
via1 8.6 [expr {$y + 1.22}]
vertical metal2 8.6 [expr {$row(prog_col_b) - 0.2}] [expr {$y + 1.41}] 0.3
via2 8.6 $row(prog_col_b)

# ---------------------------------------------------------------------------
# Held gate g: switches, source gate and the capacitor's top-plate strip
# ---------------------------------------------------------------------------
# g climbs on local interconnect from the switch row to the source's gate
# contact, and from there on a short stack to metal 4, all under the vdd
# plate on metal 5 and away from every row line.

set y $row_source
vertical locali 5.105 [expr {$row_switch - 0.26}] [expr {$y + 0.725}] 0.17
rect locali 5.02 [expr {$y + 0.555}] 7.2 [expr {$y + 0.725}]
rect metal1 9.6 [expr {$y + 0.525}] 10.75 [expr {$y + 1.1}]
via1 10.55 [expr {$y + 0.9}]
via2 10.55 [expr {$y + 0.9}]
via3 10.55 [expr {$y + 0.9}]
rect metal4 10.3 23.0 14.0 23.75

# ---------------------------------------------------------------------------
# Supply in the copier block
# ---------------------------------------------------------------------------
# The source and the well tap take vdd from the capacitor's bottom plate
# through a metal 3 tab at its north-west corner.

rect metal1 3.85 [expr {$y - 0.15}] 7.12 [expr {$y + 0.15}]
vertical metal1 4.0 [expr {$y - 0.15}] 24.5 0.3
horizontal metal1 24.35 3.85 11.76 0.3
via1 11.6 24.35
via2 11.6 24.35
rect metal3 11.4 23.3 12.3 24.6

# bottom plate down to the vdd line, below the capacitor (capm.8)
rect metal3 15.0 11.6 15.6 12.3
via2 15.3 11.85

# ---------------------------------------------------------------------------
# Latch: qb, MLP1, vdd, MLP2, q, data, MWR1, q, MLN2, vss, MLN1, qb, MWR2, data_b
# ---------------------------------------------------------------------------

set y $row_latch

# pull-ups, vdd between them and over to the vdd line
rect metal1 12.83 [expr {$y - 0.39}] 13.87 [expr {$y - 0.1}]
vertical metal1 13.35 [expr {$y - 1.75}] [expr {$y - 0.1}] 0.3
via1 13.35 [expr {$y - 0.8}]
horizontal metal2 [expr {$y - 0.8}] 13.2 15.6 0.3

# MLP1's gate and MLP2's drain on q, MLP1's drain on qb, MLP2's gate on qb
# through local interconnect under the q bar
rect metal1 12.15 [expr {$y + 0.3}] 12.45 [expr {$y + 1.35}]
rect metal1 15.03 [expr {$y - 0.3}] 15.33 [expr {$y + 1.35}]
vertical metal1 11.5 [expr {$y - 0.3}] [expr {$y + 2.05}] 0.3
vertical locali 14.0 [expr {$y + 0.3}] [expr {$y + 1.985}] 0.17
mcon 14.0 [expr {$y + 1.9}]

# data and data_b, the shared vss strip
via1 17.105 [expr {$y - 0.15}]
rect metal1 17.78 [expr {$y - 0.5}] 19.02 [expr {$y + 0.2}]
rect metal1 19.58 [expr {$y - 0.5}] 20.82 [expr {$y + 0.2}]
rect metal1 21.38 [expr {$y - 0.5}] 22.62 [expr {$y + 0.2}]
via1 20.2 [expr {$y - 0.15}]
via1 23.295 [expr {$y - 0.15}]
rect metal1 19.58 [expr {$y - 1.7}] 20.82 [expr {$y + 0.2}]

# cross-coupling: q on metal 1 at +1.2, qb on metal 1 at +1.9
vertical metal1 18.4 [expr {$y - 0.5}] [expr {$y + 1.35}] 0.23
horizontal metal1 [expr {$y + 1.2}] 12.15 21.26 0.3
rect metal1 20.94 [expr {$y + 0.5}] 21.26 [expr {$y + 1.35}]
vertical metal1 22.0 [expr {$y - 0.5}] [expr {$y + 2.05}] 0.3
horizontal metal1 [expr {$y + 1.9}] 11.05 22.15 0.3
vertical locali 19.3 [expr {$y + 0.45}] [expr {$y + 1.985}] 0.17
mcon 19.3 [expr {$y + 1.9}]

# qb up to the enable switch, east of the copier block
via1 11.2 [expr {$y + 1.9}]
vertical metal2 11.2 [expr {$y + 1.71}] 13.09 0.3

# write strobe on local interconnect to both access gates
vertical locali 17.5 [expr {$y + 0.45}] [expr {$y + 2.685}] 0.17
vertical locali 22.9 [expr {$y + 0.45}] [expr {$y + 2.685}] 0.17
horizontal locali [expr {$y + 2.6}] 16.315 22.985 0.17
mcon 16.4 [expr {$y + 2.6}]
via1 16.4 [expr {$y + 2.6}]
vertical metal2 16.4 [expr {$y + 2.41}] [expr {$row(write) + 0.2}] 0.3
via2 16.4 $row(write)

# ---------------------------------------------------------------------------
# Upper storage capacitor and the vdd plate on metal 5
# ---------------------------------------------------------------------------
# cap_mim_m3_2 on a metal 4 plate that joins the lower capacitor's top-plate
# strip (g). Its top plate is part of a vdd plate on metal 5 that spans the
# cell's upper half from edge to edge, so that the held gate lies between
# vdd on metal 3 and vdd on metal 5 and the bonded LED array never sees it.
# The upper capacitor keeps 1.34 um from the lower one's bottom-plate strip
# on metal 4 (cap2m.11) and clear of its via3 strip (cap2m.8).

rect metal4 12.395 12.46 23.14 23.34
rect mimcap2 14.2 12.6 23.0 23.2
rect mim2cc 14.4 12.8 22.8 23.0
rect metal5 0 12.2 $pitch 24.9

# plate down to the bottom-plate strip below the capacitor
rect metal4 24.36 10.0 24.84 12.3
rect metal4 23.6 10.0 24.84 11.2
via4 24.22 10.6
rect metal5 23.4 9.85 $pitch 12.2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc port_label {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name center $layer
}

foreach name [array names column] {
    port_label $name metal2 [lindex $column($name) 0] 0.5
}
foreach name [array names row] {
    port_label $name metal3 0.5 $row($name)
}
port_label led metal5 [expr {($pad(x1) + $pad(x2)) / 2.0}] [expr {($pad(y1) + $pad(y2)) / 2.0}]

property FIXED_BBOX "0 0 [internal $pitch] [internal $pitch]"
select top cell
save pixel
gds write pixel.gds
quit -noprompt
