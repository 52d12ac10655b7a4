# Copier error with slow row-strobe edges

## Failure

With 20 ns edges on every row strobe, the copier error at code 8 is 3.08 % at
ff, outside the row of -3 to 3 %. The figure comes from the schematic, in the
edge sweep that `make edges` runs (document "Copier error against row-strobe
edge time", section 1). prog_dummy already falls 4 ns after prog_gate_b has
reached vdd, so the two edges never overlap.

The code 8 error grows with edge time at every corner, and most at ff and fs,
as the following table shows.

| Edge (ns) | Code 8 error at ff (%) | Code 8 error at fs (%) |
|-----------|------------------------|------------------------|
| 1         | 0.48                   | 0.41                   |
| 5         | 1.51                   | 1.32                   |
| 10        | 2.35                   | 1.92                   |
| 20        | 3.08                   | 2.61                   |

## Cause

The gate switch (MGATE) and its dummy (MDUMMY) are PMOS, so a positive error
means that the held gate ends lower than the level it sampled. This fits the
known behaviour of a slow switch edge. While MGATE turns off slowly, its
channel still joins the gate to col, and most of its channel charge leaves
through col instead of landing on the gate. MDUMMY then takes its full
charge from the gate alone and overcompensates. The split of the charge
between the gate and col was not probed in these runs.

## Fix

The row drivers must give the pixel edges of at most 10 ns, with prog_dummy
falling at least 4 ns after prog_gate_b has reached vdd. Every corner is then
within the row (2.35 % at ff and 10 ns, 0.48 % at ff and 1 ns). The datasheet
must state this requirement when it is written. No circuit change was made.
