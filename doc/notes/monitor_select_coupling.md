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

None yet, and no circuit was changed. The coupling belongs to the drawing of
the pixel, which is being redrawn. The row stays open until mon_sel_b is kept
further from g or shielded from it.
