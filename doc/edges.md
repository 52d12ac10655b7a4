# Copier error against row-strobe edge time

The gate switch's channel charge splits evenly between the held gate and col
only with fast edges, which is the condition under which the half-size dummy
cancels it. The row driver model gives every strobe the same edge time, and
prog_dummy starts to fall 4 ns after prog_gate_b has reached vdd, whatever
the edge time. The edge time is the copier bench's parameter row_edge, which
each run below sets with signoff sim's --at. Every latch write is 250 ns
wide, and in each slot a second row on the same column lines is written at
the end of the early write window and at the start of the late one, as in
sign-off. Sign-off runs the bench with 10 ns edges, the datasheet's limit.

## 1. Results

The following table gives the copier error at codes 8, 63 and 1 for each
edge time and corner, against the limits of -3 to 3 % (the specification's
rows at codes 8 and 63, the project's own row at code 1). Every figure comes
from the pixel's extracted layout, with the column edge (bias, DAC,
precharge buffer, level shifters and conveyor) simulated from its
schematics, which is why signoff labels its values as schematic. The table
was written by `make edges` on 2026-12-23 04:17 UTC, which ran

    signoff sim signoff/column.toml copier --corner tt,ss,ff,sf,fs --at row_edge=1n,5n,10n,20n,50n --samples 0 -j 7 --out build/edges

| Edge (ns) | Corner | Code 8 error (%) | Code 8 within | Code 63 error (%) | Code 63 within | Code 1 error (%) | Code 1 within |
|-----------|--------|------------------|---------------|-------------------|----------------|------------------|---------------|
| 1         | tt     | 0.454            | yes           | 0.245             | yes            | 1.616            | yes           |
| 1         | ss     | 0.358            | yes           | 0.171             | yes            | 1.475            | yes           |
| 1         | ff     | 0.584            | yes           | 0.312             | yes            | 1.950            | yes           |
| 1         | sf     | 0.385            | yes           | -0.181            | yes            | 1.565            | yes           |
| 1         | fs     | 0.532            | yes           | 0.310             | yes            | 1.772            | yes           |
| 5         | tt     | 0.510            | yes           | 0.255             | yes            | 1.771            | yes           |
| 5         | ss     | 0.374            | yes           | 0.173             | yes            | 1.514            | yes           |
| 5         | ff     | 0.740            | yes           | 0.337             | yes            | 2.315            | yes           |
| 5         | sf     | 0.422            | yes           | -0.177            | yes            | 1.661            | yes           |
| 5         | fs     | 0.626            | yes           | 0.327             | yes            | 1.992            | yes           |
| 10        | tt     | 0.575            | yes           | 0.265             | yes            | 1.883            | yes           |
| 10        | ss     | 0.387            | yes           | 0.175             | yes            | 1.554            | yes           |
| 10        | ff     | 0.854            | yes           | 0.366             | yes            | 2.602            | yes           |
| 10        | sf     | 0.463            | yes           | 0.179             | yes            | 1.740            | yes           |
| 10        | fs     | 0.703            | yes           | 0.345             | yes            | 2.181            | yes           |
| 20        | tt     | 0.659            | yes           | 0.281             | yes            | 2.099            | yes           |
| 20        | ss     | 0.410            | yes           | 0.179             | yes            | 1.617            | yes           |
| 20        | ff     | 1.065            | yes           | 0.406             | yes            | 2.922            | yes           |
| 20        | sf     | 0.520            | yes           | 0.188             | yes            | 1.883            | yes           |
| 20        | fs     | 0.792            | yes           | 0.370             | yes            | 2.415            | yes           |
| 50        | tt     | 0.778            | yes           | 0.305             | yes            | 2.284            | yes           |
| 50        | ss     | 0.448            | yes           | 0.189             | yes            | 1.701            | yes           |
| 50        | ff     | 1.233            | yes           | 0.471             | yes            | 3.312            | no            |
| 50        | sf     | 0.621            | yes           | 0.206             | yes            | 2.037            | yes           |
| 50        | fs     | 0.958            | yes           | 0.417             | yes            | 2.611            | yes           |

The largest edge time up to which the error at codes 8 and 63 stays within
-3 to 3 % at every corner is 50 ns. The largest edge time up to which the
error at code 1 stays within -3 to 3 % at every corner is 20 ns.
