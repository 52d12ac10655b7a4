# Pixel under the bonded LED array

## Failure

The first drawn pixel could not be bonded as it stood. It had no LED pad:
led was a metal 1 bar under the storage capacitor, and the capacitor's top
plate (g) on metal 4 was the topmost conductor of the cell, so the anode pad
of a face-to-face GaN array would have coupled straight onto the held gate.
A pad of metal 5 over half of the capacitor adds about 4 fF from the anode
to the gate (an estimate from the tech file's 68 aF/um^2), which moves the
current at code 8 by about -21 % and makes it follow the LED's forward
voltage.

The same pixel broke SkyWater's periphery rule capm.10. Its MIM capacitor
straddled the n-well, the source's diffusion and poly, local interconnect
and metal 1, and neither the kit's KLayout deck nor Magic's rules report it.
Two couplings were also larger than they need be: the gate's metal 3 island
lay 0.35 um from mon_sel_b (0.115 fF), and the qb riser ran on metal 2 beside
col for about 16 um (1.37 fF).

## Cause

The floorplan put the capacitor over the transistors to save area, which
left no room for a pad and no plate above the gate, and placed every device
under the capacitor's edge. The row lines ran just below the gate's
landing, and the latch's risers shared the west half of the cell with col.

## Fix

The pixel was drawn again from a new floorplan (design note "Pixel layout",
section 1). The capacitor moved to the upper right quarter, where only the
column lines on metal 2 pass under it, so no layer of capm.10 reaches under
it. The LED pad is a metal 5 square of 8.4 um by 8.4 um in the lower left
quarter, beside the capacitor. The latch moved to the lower right quarter,
away from col, and mon_sel_b became the lowest row line.

The gate is shielded by a second MIM capacitor, cap_mim_m3_2, stacked on
the first, whose top plate is part of a vdd plate on metal 5 over the whole
upper half of the cell. A plain metal 5 plate would shield as well. The
stack was chosen because it nearly doubles the storage capacitance in the
same area (242 fF and 187 fF drawn, 429 fF), which halves every charge
error on the gate: the residue of the gate switch at slow row-strobe edges,
the kick of a latch write in another row, and kT/C. A larger capacitor
lengthens the DAC-only settling at code 1, where the phase is only a few
time constants long, so the stack was kept only if code 1 programmed after
a row at code 1 still settles within 2 %. It settles within -0.12 % to
+0.01 % over the five corners, against -0.08 % to +0.03 % before the stack
(`signoff sim curves/column_curves.toml settling_code --corner
tt,ss,ff,sf,fs --at code=1`, extracted pixel, 15 us row against a 150 us row,
both after a row at the same code). The precharge buffer lands col within
about 1.5 mV of the final gate voltage at code 1, so little is left to
settle.

The lower capacitor's top-plate contact is drawn in a strip on its west
side (the generator's contact coverage), because via3 must not lie under
the upper capacitor (cap2m.8). The upper capacitor keeps 1.34 um from the
lower one's bottom-plate strip on metal 4 (cap2m.11), which sets its width
of 8.8 um.

The couplings onto the held gate g from the extracted pixel are given in
the following table, before (the pixel of the first draw) and after, both
from `signoff extract signoff/pixel_tile.toml pixel`. Each figure is the
sum of Magic's coupling capacitors between g and the net.

| Net         | Before (fF) | After (fF) |
|-------------|-------------|------------|
| led         | 0.010       | 0.002      |
| col         | 0.128       | 0.172      |
| data        | 0.004       | 0.016      |
| data_b      | 0.000       | 0.002      |
| q           | 0.108       | 0.000      |
| qb          | 0.076       | 0.012      |
| prog_gate_b | 0.122       | 0.127      |
| prog_dummy  | 0.197       | 0.201      |
| prog_col_b  | 0.047       | 0.057      |
| write       | 0.015       | 0.008      |
| mon_sel_b   | 0.115       | 0.017      |

The gate's capacitance grew from 242 fF plus 17.6 fF of wiring to 429 fF
plus 26.5 fF, so each coupling moves the gate about 1.8 times less than the
same coupling did before. col's coupling to g rose, because g crosses col on
local interconnect from the switch row to the source's gate. Relative to the
gate's capacitance it fell from 0.49 mV to 0.38 mV for each volt that col
moves after the sample. A first draw of this floorplan ran the source's
4 um gate under col and gave 0.268 fF, which is why the source now sits
east of it. The coupling from col to qb fell from 1.368 fF to 0.087 fF, and
col has no coupling to q, data or data_b. led couples to col by 0.256 fF,
mostly where the chain's led strip passes under col; a write in another row
turns that row's LED on or off, and the charge that its slow led edge puts
on col (about 0.1 fC) is left to the DAC-only settling.
