# ---------------------------------------------------------------------------
# pixel.tcl    Magic layout of the current-copier pixel
# ---------------------------------------------------------------------------
# Coordinates are in um from the cell's lower left corner. Column lines run
# up the cell on metal 2 and row lines across it on metal 3, both from edge
# to edge, so that pixels abut at a 25 um pitch in both directions. The
# storage capacitor's bottom plate (metal 3) lies on vdd over the PMOS well.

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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with metal 1 and metal 2 pads, long in y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    square via2 $x $y 0.28
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via3 $x $y 0.32
}

# local interconnect to metal 1
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    square mcon $x $y 0.17
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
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
# One cell for each size, centred on its own origin, with the gate contact
# on top and no guard ring. The pixel draws its own well and taps.

proc device {name type width length} {
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    set parameters [dict merge $defaults \
        [list w $width l $length nf 1 guard 0 topc 1 botc 0]]
    sky130::sky130_fd_pr__${type}_g5v0d10v5_draw $parameters
    save $name
}

device pixel_pfet_w084_l050 pfet 0.84 0.5
device pixel_pfet_w042_l050 pfet 0.42 0.5
device pixel_pfet_w042_l100 pfet 0.42 1
device pixel_pfet_w200_l100 pfet 2 1
device pixel_pfet_w100_l400 pfet 1 4
device pixel_nfet_w084_l050 nfet 0.84 0.5

load pixel_storage -silent
box values 0 0 0 0
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11}]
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

# rows of devices: latch NMOS, copier chain, switches and pull-ups
set row_latch  3.0
set row_switch 18.6

place MWR1   pixel_nfet_w084_l050 17.5  $row_latch
place MLN2   pixel_nfet_w084_l050 19.3  $row_latch
place MLN1   pixel_nfet_w084_l050 21.1  $row_latch
place MWR2   pixel_nfet_w084_l050 22.9  $row_latch

place MMON   pixel_pfet_w084_l050  5.5  $row_chain
place MEN    pixel_pfet_w084_l050  7.3  $row_chain
place MCAS   pixel_pfet_w200_l100  9.35 $row_chain
place MSRC   pixel_pfet_w100_l400 13.15 $row_chain

# gate switch and its dummy side by side, in one orientation
place MDUMMY pixel_pfet_w042_l050  4.205 $row_switch
place MGATE  pixel_pfet_w084_l050  6.005 $row_switch
place MCOL   pixel_pfet_w084_l050  7.805 $row_switch
place MLP1   pixel_pfet_w042_l100 11.1  $row_switch
place MLP2   pixel_pfet_w042_l100 13.3  $row_switch

place CSTORE pixel_storage 9.1 18.6

# ---------------------------------------------------------------------------
# Well and taps
# ---------------------------------------------------------------------------

rect nwell 3.1 13.0 16.2 21.2
tap mvnsd mvnsc 15.3 [expr {$row_switch + 0.75}]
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
# Copier chain: monl, MMON, led, MEN, d, MCAS, sd, MSRC, vdd
# ---------------------------------------------------------------------------

set y $row_chain
rect metal1 3.4 [expr {$y - 0.5}] 5.22 [expr {$y + 0.2}]
via1 3.6 [expr {$y - 0.15}]
rect metal1 5.78 [expr {$y - 0.5}] 7.02 [expr {$y + 0.2}]
rect metal1 7.58 [expr {$y - 0.5}] 8.82 [expr {$y + 0.2}]
rect metal1 9.88 [expr {$y - 0.5}] 11.12 [expr {$y + 0.2}]
via1 15.3 [expr {$y - 0.15}]

# monitor switch gate down to mon_sel_b
rect metal1 5.34 [expr {$y + 0.5}] 5.66 [expr {$y + 1.09}]
via1 5.5 [expr {$y + 0.9}]
vertical metal2 5.5 [expr {$row(mon_sel_b) - 0.2}] [expr {$y + 1.09}] 0.3
via2 5.5 $row(mon_sel_b)

# enable gate to qb, whose riser comes up from the latch
rect metal1 7.14 [expr {$y + 0.5}] 7.76 [expr {$y + 1.24}]
via1 7.6 [expr {$y + 1.05}]

# cascode gate on vcas
via1 9.65 [expr {$y + 1.14}]

# source gate: riser from the capacitor's top plate, and a local
# interconnect track from the gate switch
via1 11.6 [expr {$y + 0.64}]
vertical locali 14.0 [expr {$y + 0.56}] [expr {$y + 2.085}] 0.17
horizontal locali [expr {$y + 2.0}] 5.02 14.085 0.17

# ---------------------------------------------------------------------------
# Switch row: MDUMMY, g, MGATE, col, MCOL, d
# ---------------------------------------------------------------------------

set y $row_switch

# dummy: both sides on g, joined under the device
rect metal1 3.695 [expr {$y - 0.75}] 4.715 [expr {$y - 0.39}]
rect metal1 4.485 [expr {$y - 0.35}] 5.725 $y
vertical locali 5.105 [expr {$row_chain + 1.915}] [expr {$y - 0.1}] 0.17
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
# Latch pull-ups: qb, MLP1, vdd, MLP2, q
# ---------------------------------------------------------------------------

rect metal1 9.75 [expr {$y - 0.39}] 10.57 [expr {$y + 0.03}]
vertical metal1 9.9 [expr {$y - 0.39}] [expr {$y + 2.05}] 0.3
rect metal1 11.63 [expr {$y - 0.35}] 12.77 $y
rect metal1 13.83 [expr {$y - 0.39}] 14.55 [expr {$y + 0.03}]
vertical metal1 14.4 [expr {$y - 0.39}] [expr {$y + 1.45}] 0.3

# vdd under the pull-ups to the column line, and the well tap
vertical metal1 12.2 [expr {$y - 1.45}] [expr {$y - 0.35}] 0.3
horizontal metal1 [expr {$y - 1.3}] 12.05 15.46 0.3
via1 15.3 [expr {$y - 1.3}]
via1 15.3 [expr {$y + 0.75}]

# q across to MLP1's gate, qb across to MLP2's gate and MEN's riser
horizontal metal1 [expr {$y + 1.3}] 10.94 16.11 0.3
rect metal1 10.94 [expr {$y + 0.3}] 11.26 [expr {$y + 1.45}]
via1 15.95 [expr {$y + 1.3}]
horizontal metal1 [expr {$y + 1.9}] 7.44 13.42 0.3
via1 7.6 [expr {$y + 1.9}]
vertical locali 13.3 [expr {$y + 0.3}] [expr {$y + 1.985}] 0.17
mcon 13.3 [expr {$y + 1.9}]

# ---------------------------------------------------------------------------
# Latch: data, MWR1, q, MLN2, vss, MLN1, qb, MWR2, data_b
# ---------------------------------------------------------------------------

set y $row_latch
via1 17.105 [expr {$y - 0.15}]
rect metal1 17.78 [expr {$y - 0.5}] 19.02 [expr {$y + 0.2}]
rect metal1 19.58 [expr {$y - 0.5}] 20.82 [expr {$y + 0.2}]
rect metal1 21.38 [expr {$y - 0.5}] 22.62 [expr {$y + 0.2}]
via1 20.2 [expr {$y - 0.15}]
via1 23.295 [expr {$y - 0.15}]
rect metal1 19.58 [expr {$y - 1.7}] 20.82 [expr {$y + 0.2}]

# cross-coupling: q on metal 1 at +1.2, qb on metal 1 at +1.9
vertical metal1 18.4 [expr {$y - 0.5}] [expr {$y + 1.35}] 0.23
horizontal metal1 [expr {$y + 1.2}] 14.24 21.26 0.3
rect metal1 20.94 [expr {$y + 0.5}] 21.26 [expr {$y + 1.35}]
vertical metal1 22.0 [expr {$y - 0.5}] [expr {$y + 2.05}] 0.3
horizontal metal1 [expr {$y + 1.9}] 7.44 22.15 0.3
vertical locali 19.3 [expr {$y + 0.45}] [expr {$y + 1.985}] 0.17
mcon 19.3 [expr {$y + 1.9}]

# risers of q and qb to the switch row. q steps round the source so that
# no PWM write couples onto g through the source's gate.
via1 14.4 [expr {$y + 1.2}]
vertical metal2 14.4 [expr {$y + 1.01}] 12.69 0.3
via1 14.4 12.5
horizontal metal1 12.5 14.24 16.11 0.3
via1 15.95 12.5
vertical metal2 15.95 12.31 [expr {$row_switch + 1.49}] 0.3
via1 7.6 [expr {$y + 1.9}]
vertical metal2 7.6 [expr {$y + 1.71}] [expr {$row_switch + 2.09}] 0.3

# write strobe on local interconnect to both access gates
vertical locali 17.5 [expr {$y + 0.45}] [expr {$y + 2.685}] 0.17
vertical locali 22.9 [expr {$y + 0.45}] [expr {$y + 2.685}] 0.17
horizontal locali [expr {$y + 2.6}] 16.315 22.985 0.17
mcon 16.4 [expr {$y + 2.6}]
via1 16.4 [expr {$y + 2.6}]
vertical metal2 16.4 [expr {$y + 2.41}] [expr {$row(write) + 0.2}] 0.3
via2 16.4 $row(write)

# ---------------------------------------------------------------------------
# Storage capacitor
# ---------------------------------------------------------------------------
# The top plate (g) comes down on a metal 4 strap beside the bottom plate and
# reaches the source gate through an island of metal 3. The bottom plate
# drops onto vdd under the kit's own via3 strip.

via3 11.6 11.45
rect metal3 11.3 10.8 11.9 11.75
via2 11.6 11.05
vertical metal2 11.6 10.85 [expr {$row_chain + 0.83}] 0.3
vertical metal4 11.6 11.2 13.5 0.5
via2 15.27 20.0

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
port_label led metal1 $led_x $led_y

property FIXED_BBOX "0 0 [internal $pitch] [internal $pitch]"
select top cell
save pixel
gds write pixel.gds
quit -noprompt
