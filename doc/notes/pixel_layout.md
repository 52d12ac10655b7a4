# Pixel layout

## 1. Floorplan

The pixel is drawn at a pitch of 25 um by 25 um by layout/pixel.tcl, from
the kit's Magic generators for the 5 V devices and the lower MIM capacitor,
with the wiring painted by hand. Every device has the size of the schematic
(one finger each). The cell has four quarters.

| Quarter     | Contents |
|-------------|----------|
| upper left  | copier block in one n-well: the output chain (MMON, MEN, MCAS) at y = 14.6 um, the dummy, gate switch and column switch (MDUMMY, MGATE, MCOL) at y = 18.6 um, and the source (MSRC) at y = 22.6 um |
| upper right | storage capacitor, over nothing but the column lines on metal 2 |
| lower left  | LED pad on metal 5, over the row lines |
| lower right | latch: pull-ups (MLP1, MLP2) in a second n-well beside the write and pull-down devices (MWR1, MLN2, MLN1, MWR2) on the substrate |

The storage capacitor is two MIM capacitors stacked between g and vdd. The
lower one (cap_mim_m3_1, 11 um by 11 um) has its bottom plate on metal 3 at
vdd and its top-plate contact in a 1.6 um strip on its west side, which
reaches a metal 4 plate (g). The upper one (cap_mim_m3_2, 8.8 um by 10.6 um)
sits on that plate, east of the strip (cap2m.8), and its top plate is part
of a vdd plate on metal 5. The metal 5 plate spans the upper half of the
cell (y = 12.2 um to 24.9 um) from edge to edge, so that it joins its
neighbours' into one vdd strap along each row of pixels, and it covers the
copier block too. Nothing of the held gate lies above metal 4.

The capacitor lies wholly outside both n-wells, and no diffusion, tap,
poly, local interconnect or metal 1 runs under it (capm.10). Unrelated
metal 3 keeps 1.34 um from it (capm.11), and unrelated metal 4, among it
the lower capacitor's bottom-plate strip, keeps 1.34 um from the upper one
(cap2m.11).

The LED pad is 8.4 um by 8.4 um (x = 1.8 um to 10.2 um, y = 1.6 um to
10.0 um), 2.2 um below the vdd plate and 1.7 um from the plate of the pixel
below. led reaches it from the chain at x = 6.0 um on metal 1, steps west
to x = 4.8 um and climbs through via1 to via4 below the row lines.

## 2. Tracks

Column lines run on metal 2 from the bottom edge of the cell to its top
edge, and row lines on metal 3 from its left edge to its right edge, so that
pixels abut in both directions with no wiring of their own. The tracks are
listed in the following table (positions from the cell's lower left corner).
mon_sel_b is the lowest row line, furthest from the held gate.

| Port        | Layer   | Position (um) | Width (um) |
|-------------|---------|---------------|------------|
| monl        | metal 2 | x = 3.6       | 0.4        |
| col         | metal 2 | x = 6.905     | 0.4        |
| vcas        | metal 2 | x = 9.65      | 0.4        |
| vdd         | metal 2 | x = 15.3      | 0.6        |
| data        | metal 2 | x = 17.105    | 0.4        |
| vss         | metal 2 | x = 20.2      | 0.6        |
| data_b      | metal 2 | x = 23.295    | 0.4        |
| prog_gate_b | metal 3 | y = 10.2      | 0.5        |
| prog_dummy  | metal 3 | y = 9.3       | 0.5        |
| prog_col_b  | metal 3 | y = 8.4       | 0.5        |
| write       | metal 3 | y = 7.5       | 0.5        |
| mon_sel_b   | metal 3 | y = 6.6       | 0.5        |
| led         | metal 5 | pad, x = 1.8 to 10.2, y = 1.6 to 10.0 | |

The tile (layout/pixel_tile.tcl) places two columns of four pixels and adds
only two metal 3 straps below row 0, which join the vdd lines and the vss
lines of its two columns, and the port labels of its top cell. Its led ports
are labelled on the pads.

## 3. Line loads in the extracted pixel

The extracted pixel holds its whole share of every column and row line,
because each line crosses the cell from edge to edge. The wiring capacitance
of each line in one pixel, from `signoff extract signoff/pixel_tile.toml
pixel` on the extracted layout of this revision, is given in the following
table. It is the sum over every coupling that Magic reports on the net, to
the supplies and to the other nets.

| Line        | Wiring capacitance in one pixel (fF) |
|-------------|--------------------------------------|
| col         | 3.9                                  |
| vcas        | 4.2                                  |
| data        | 4.3                                  |
| data_b      | 4.0                                  |
| monl        | 4.1                                  |
| prog_gate_b | 7.1                                  |
| prog_dummy  | 8.2                                  |
| prog_col_b  | 8.2                                  |
| write       | 8.2                                  |
| mon_sel_b   | 6.9                                  |
| led         | 5.5                                  |

Sixteen abutted pixels therefore carry about 62 fF on col. What lies
outside the pixel array is only the run from row 0 to the column edge,
which is not drawn yet and keeps an estimate of 6 fF a line in
spice/wire_loads.spice.

## 4. Sign-off

`signoff run signoff/pixel_tile.toml` checks the pixel and the tile in both
the kit's KLayout deck and Magic's full rules, matches both against their
schematics with netgen, and extracts capacitance only ("c"). `make capm`
checks capm.10 on both. The couplings onto the held gate are given in the
design note "Pixel under the bonded LED array".
