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
was written by `make edges` on 2026-12-23 03:15 UTC, which ran

    signoff sim signoff/column.toml copier --corner tt,ss,ff,sf,fs --at row_edge=1n,5n,10n,20n,50n --samples 0 -j 1 --out build/edges

| Edge (ns) | Corner | Code 8 error (%) | Code 8 within | Code 63 error (%) | Code 63 within | Code 1 error (%) | Code 1 within |
|-----------|--------|------------------|---------------|-------------------|----------------|------------------|---------------|
| 1         | tt     | 0.436            | yes           | 0.192             | yes            | 1.722            | yes           |
| 1         | ss     | 0.252            | yes           | -0.273            | yes            | 1.306            | yes           |
| 1         | ff     | 0.735            | yes           | 0.285             | yes            | 2.374            | yes           |
| 1         | sf     | 0.299            | yes           | -0.299            | yes            | 1.460            | yes           |
| 1         | fs     | 0.613            | yes           | 0.281             | yes            | 2.107            | yes           |
| 5         | tt     | 0.829            | yes           | 0.256             | yes            | 2.706            | yes           |
| 5         | ss     | 0.435            | yes           | -0.250            | yes            | 1.812            | yes           |
| 5         | ff     | 1.408            | yes           | 0.415             | yes            | 4.051            | no            |
| 5         | sf     | 0.564            | yes           | -0.291            | yes            | 2.113            | yes           |
| 5         | fs     | 1.178            | yes           | 0.394             | yes            | 3.391            | no            |
| 10        | tt     | 1.117            | yes           | 0.302             | yes            | 3.505            | no            |
| 10        | ss     | 0.591            | yes           | -0.221            | yes            | 2.280            | yes           |
| 10        | ff     | 2.001            | yes           | 0.539             | yes            | 5.159            | no            |
| 10        | sf     | 0.769            | yes           | -0.235            | yes            | 2.586            | yes           |
| 10        | fs     | 1.692            | yes           | 0.472             | yes            | 4.639            | no            |
| 20        | tt     | 1.472            | yes           | 0.388             | yes            | 4.094            | no            |
| 20        | ss     | 0.819            | yes           | 0.200             | yes            | 2.858            | yes           |
| 20        | ff     | 2.647            | yes           | 0.678             | yes            | 6.546            | no            |
| 20        | sf     | 1.058            | yes           | 0.218             | yes            | 3.228            | no            |
| 20        | fs     | 2.105            | yes           | 0.591             | yes            | 5.432            | no            |
| 50        | tt     | 2.072            | yes           | 0.491             | yes            | 5.247            | no            |
| 50        | ss     | 1.101            | yes           | 0.277             | yes            | 3.393            | no            |
| 50        | ff     | 3.089            | no            | 0.875             | yes            | 7.787            | no            |
| 50        | sf     | 1.436            | yes           | 0.314             | yes            | 4.015            | no            |
| 50        | fs     | 2.663            | yes           | 0.717             | yes            | 6.378            | no            |

The largest edge time up to which the error at codes 8 and 63 stays within
-3 to 3 % at every corner is 20 ns. The largest edge time up to which the
error at code 1 stays within -3 to 3 % at every corner is 1 ns.
