# Pixel layout

## 1. Floorplan

The pixel is drawn at a pitch of 25 um by 25 um by layout/pixel.tcl, from
the kit's Magic generators for the 5 V devices and the MIM capacitor, with
the wiring painted by hand. Every device has the size of the schematic (one
finger each). The latch's four NMOS sit in the lower right on the substrate,
which a p+ tap under them ties to vss. The nine PMOS share one n-well in the
upper part of the cell, tied to vdd by its own n+ tap. They stand in two
rows: the copier chain (MMON, MEN, MCAS, MSRC) and, above it, the dummy, the
gate switch and the column switch side by side in one orientation (MDUMMY,
MGATE, MCOL) with the latch pull-ups (MLP1, MLP2). The storage capacitor
(cap_mim_m3_1, 11 um by 11 um) lies over the n-well. Its metal 3 bottom plate
is on vdd and screens the gate's top plate from the wiring below.

The pitch is set by the capacitor, not by the 5 V rules. Its bottom plate is
12.9 um by 11.4 um, and the kit keeps unrelated metal 3 1.34 um from the MIM
(capm.11), so the five row lines and the top plate's metal 3 landing fit only
below it.

## 2. Tracks

Column lines run on metal 2 from the bottom edge of the cell to its top
edge, and row lines on metal 3 from its left edge to its right edge, so that
pixels abut in both directions with no wiring of their own. The tracks are
listed in the following table (positions from the cell's lower left corner).

| Port        | Layer   | Position (um) | Width (um) |
|-------------|---------|---------------|------------|
| monl        | metal 2 | x = 3.6       | 0.4        |
| col         | metal 2 | x = 6.905     | 0.4        |
| vcas        | metal 2 | x = 9.65      | 0.4        |
| vdd         | metal 2 | x = 15.3      | 0.6        |
| data        | metal 2 | x = 17.105    | 0.4        |
| vss         | metal 2 | x = 20.2      | 0.6        |
| data_b      | metal 2 | x = 23.295    | 0.4        |
| prog_gate_b | metal 3 | y = 6.6       | 0.5        |
| prog_dummy  | metal 3 | y = 7.5       | 0.5        |
| prog_col_b  | metal 3 | y = 8.4       | 0.5        |
| write       | metal 3 | y = 9.3       | 0.5        |
| mon_sel_b   | metal 3 | y = 10.2      | 0.5        |
| led         | metal 1 | x = 6.4, y = 14.45 | label on the bar between MMON and MEN |

The tile (layout/pixel_tile.tcl) places two columns of four pixels and adds
only two metal 3 straps below row 0, which join the vdd lines and the vss
lines of its two columns, and the port labels of its top cell.

## 3. Line loads in the extracted pixel

The extracted pixel holds its whole share of every column and row line,
because each line crosses the cell from edge to edge. The wiring capacitance
of each line in one pixel, from `signoff extract signoff/pixel_tile.toml pixel`
on the extracted layout of this revision, is given in the following table. It
is the sum over every coupling that Magic reports on the net, to the supplies
and to the other nets.

| Line        | Wiring capacitance in one pixel (fF) |
|-------------|--------------------------------------|
| col         | 5.1                                  |
| vcas        | 5.0                                  |
| data        | 3.2                                  |
| data_b      | 2.7                                  |
| monl        | 4.8                                  |
| prog_gate_b | 7.6                                  |
| prog_dummy  | 8.7                                  |
| prog_col_b  | 8.8                                  |
| write       | 8.4                                  |
| mon_sel_b   | 6.1                                  |

Sixteen abutted pixels therefore carry about 82 fF on col, against the
60 fF that the first wire-load estimate assumed for the whole column. The
column now simulates the extracted pixel, so the estimates of the column and
row lines over the array were dropped. What lies outside the pixel array is
only the run from row 0 to the column edge, which is not drawn yet and keeps
an estimate of 6 fF a line in spice/wire_loads.spice.

## 4. Couplings onto the held gate

The gate node g carries 17.6 fF of wiring, 14.5 fF of it to vdd. Its
couplings to switching nets are given in the following table, from the same
extraction.

| Net         | Coupling to g (fF) |
|-------------|--------------------|
| q           | 0.11               |
| qb          | 0.08               |
| col         | 0.13               |
| prog_gate_b | 0.12               |
| prog_dummy  | 0.20               |

q and qb swing in opposite directions on every PWM write, so that only their
difference (0.03 fF) moves the held gate, by about 0.6 mV for a 5 V write on
the 256 fF of the capacitor and the wiring (hand calculation).

## 5. Sign-off

`signoff run signoff/pixel_tile.toml` checks the pixel and the tile in both
the kit's KLayout deck and Magic's full rules, matches both against their
schematics with netgen, and extracts capacitance only ("c"). Its bench
(tile_copier) programs rows 0 to 3 of the extracted tile at codes 63, 8, 63
and 63, and gives the copier error of column 0, row 1 at code 8.
