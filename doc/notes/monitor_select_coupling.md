# Monitor reading against the display current

## Failure

The monitor bench now also reads row 0's supply current over the 1 us before
each selection at codes 8 and 63, with led0 held at vtest by a bench probe,
which is the current that the pixel drives in display mode. The reading then
differs from that current by more than the project's own row of -1 to 1 %,
at 70 C, as the following table shows. The figures come from the pixel's
extracted layout with the column edge from its schematics, run with
`signoff sim signoff/column.toml monitor --corner tt,ss,ff,sf,fs --samples 0`.

| Corner | Worst at code 8 (%) | Worst at code 63 (%) | Reading against the selected pixel (%) |
|--------|---------------------|----------------------|----------------------------------------|
| tt     | 1.48                | 0.36                 | -0.08                                  |
| ss     | 1.25                | 0.29                 | -0.06                                  |
| ff     | 1.69                | 0.43                 | -0.17                                  |
| sf     | 1.08                | 0.27                 | -0.36                                  |
| fs     | 1.64                | 0.41                 | -0.06                                  |

The reading still matches the selected pixel's own current within 0.4 %. It
is the pixel's current that moves when it is selected.

## Cause

The extracted pixel has 0.115 fF between mon_sel_b and the held gate g. The
5 V fall of mon_sel_b moves g by about 2.2 mV on its 256 fF, and a lower
gate on the PMOS source raises its current by gm/I times that, some 1.7 % at
code 8 and 0.5 % at code 63. In a run of the first point alone at tt, g fell
2.06 mV during the 10 ns edge of mon_sel_b. The worst points are those at
code 8 whose monl was already at vtest. At the first point, monl starts
from its parked 0 V, led0 swings down and up again as it charges, and part of
the step comes back (0.69 % at tt).

## Fix

The pixel was redrawn (design note "Pixel under the bonded LED array").
mon_sel_b is now the lowest row line, the held gate lies 8 um above it under
the vdd plate on metal 5, and the stacked capacitor nearly doubles the
gate's capacitance. The extracted coupling from mon_sel_b to g fell from
0.115 fF to 0.017 fF. The CI run of 2026-12-23 then gives the following
figures (extracted pixel, 70 C).

| Corner | Reading against display current, worst (%) | Reading against the selected pixel (%) |
|--------|--------------------------------------------|----------------------------------------|
| tt     | -0.37                                      | -0.07                                  |
| ss     | -0.29                                      | -0.06                                  |
| ff     | -0.53                                      | -0.18                                  |
| sf     | -0.68                                      | -0.37                                  |
| fs     | -0.30                                      | -0.06                                  |

The row is met at every corner. The worst point at every corner is the first
one at code 8, where monl charges from its parked 0 V as test rises with the
selection; the other points lie within 0.29 %. The project's aim of 0.5 % is
missed at ff and sf on that first point alone.
