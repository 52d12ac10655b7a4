# Layout of the DAC and the bias

## 1. Floorplan

Both blocks are drawn at the pixel's 25 um column pitch by Magic Tcl scripts
(layout/current_dac.tcl and layout/bias.tcl) and stack below the pixels, the
bias at the bottom and the DAC on it. Every line that runs between edge
blocks does so on metal 2 at a fixed x (layout/pixel_tracks.tcl and
layout/edge_tracks.tcl). A block draws only its own nets there, and leaves
the other tracks free of metal 2 over its height for lines that pass over
it. The DAC's pins are col and rep on its top edge and code0 to code5,
vddl, nbias and ncasc on its bottom edge; the bias's are nbias, ncasc,
ntail and vcas on its top edge and iref on its bottom edge. vdd and vss run
through both.

The DAC's regions are given in the following table, from its bottom edge.

| Region | y (um) | Contents |
|--------|--------|----------|
| cascode deep n-well | 3.15 to 69.26 | 24 isolated p-wells, one a cascode (body on its source), main bits 5 to 0 then replica bits 0 to 5; column-side wells on the west, dump-side wells on the east |
| LV spacing | 69.26 to 73.76 | empty (nwell.7) |
| steering | 73.76 to 112.40 | one 6.44 um band a bit: inverters, pull-ups and switches of the replica and main halves |
| unit array | 113.00 to 538.48 | four rows of 32 unit stripes (replica, main, main, replica) and a vss dummy at each end |

The bias's regions are given in the following table.

| Region | y (um) | Contents |
|--------|--------|----------|
| PMOS mirror | 0.7 to 25.0 | dummy, M7, M5, M7, M4, M7, M5, M7, dummy in one row, and M9 |
| reference sinks | 25.4 to 32.2 | M3A and M3B, and M6 |
| ncasc capacitors | 32.4 to 80.6 | two stacks of a cap_mim_m3_1 and a cap_mim_m3_2 of 22 um by 22 um |
| cascode deep n-well | 81.0 to 110.2 | p-wells of M10, M12 and M1; M8, M11, M13 and R1 beside it |
| reference row | 109.8 to 226.34 | 32 units on diode and a spare, drawn by the DAC's array procedure |

The DAC is 538.78 um tall and the bias 226.34 um, so the two stand 765 um
below the pixels.

## 2. Unit array

layout/sink_array.tcl draws the units of both blocks. A unit is a vertical
mvndiff stripe of 0.42 um under five horizontal poly sheets of 20 um, one
sheet a stack level across the whole row. Stripes lie at a 0.72 um pitch
(MV diffusion spacing 0.30 um), 32 or 33 to a row, with a p-tap at each end
of the row for LU.2, which merges with the neighbouring column's. The two
outer stripes of a row face the tap rather than another stripe, since 34
stripes do not fit in 25 um. The dummy above and below the rows is 5 um of
poly over separate stripes, all on vss. In the DAC each bit's stripes lie
symmetric about the row's centre and split evenly between the two rows of
its half, with bit 0 and the spare next to the centre. Every stripe is
contacted between the sheets, and a bit's contacts are joined band by band
on metal 3 (main) and metal 4 (replica) across both rows of its half.

## 3. Extraction

Magic writes one transistor for every gate: 1028 in the DAC and 323 in the
bias. Because a bit's stacks are joined at every level, each level of a bit
is a set of equal devices in parallel, and layout/merge_devices.tcl writes
each set as one device counted by m, with the kit's mult set to the same
count so that its mismatch draw is that of the set. That leaves 167 device
lines in the DAC (70 sink levels, one line for the 64 shorted dummies, and
24 each of cascodes, switches, pull-ups and inverter devices) and 25 in the
bias. The merged netlist keeps every capacitor, and signoff checks that it
matches the schematic and holds at least half of Magic's capacitance.
`make pex` builds both from `signoff extract ... -D merged=`.

The isolated p-wells appear in the extraction as capacitance to vdd, and
the deep n-wells as capacitance from vdd to vss, with no junction device.
The well areas drawn are written beside the GDS (build/layout/*.wells) for
`make wells`.

## 4. Failures

- LVS of a row whose units' inner nodes were joined failed against a
  schematic of separate dac_unit instances ("2 in the layout, 4 in the
  schematic (parallel ones as one)"), because series devices are never
  merged and the join removes nets that the schematic has. The unit's four
  inner nodes became pins of dac_unit, and each bit's units connect them to
  the bit's own nets, so the schematic joins them as the layout does.
- xschem netlisted current_dac without its units and wrote "dac_unit IS
  MISSING" comments instead, exiting 0, when run from the project's root:
  it looks up a symbol on its library path, not beside the schematic. The
  Makefile appends xschem/ to XSCHEM_LIBRARY_PATH and fails a netlist that
  holds such a comment.
- Poly contacts do not fit between a stripe and the end tap (licon.9 and
  psdm.5a, 0.235 um), so the sheets are joined by poly spines at both ends
  and nbias is contacted in the gaps between rows.
- The PMOS mirror's dummies share the pref gate sheet. With their source and
  drain on vdd LVS counted them as a device, so source and drain are on pref
  too, and LVS drops them as shorted.

## 5. Checks

Both blocks pass the KLayout deck and Magic's full rules with no error and
match their schematics (`signoff run signoff/current_dac.toml` and
`signoff run signoff/bias.toml`). Copies abutted and mirrored side by side
were checked with both decks outside the project; the blocks above and below
were not. The p-implant and HVI of the array's end taps reach 0.125 um and
0.185 um past x = 0 and x = 25, where they merge with the neighbour's. The
capm.10 check finds the bias's four capacitors clear and confirms that the
DAC holds none.
