# Copier error against row-strobe edge time

The gate switch's channel charge splits evenly between the held gate and col
only with fast edges, which is the condition under which the half-size dummy
cancels it. The row driver model gives every strobe the same edge time, and
prog_dummy starts to fall 4 ns after prog_gate_b has reached vdd, whatever
the edge time. The edge time is the copier bench's parameter row_edge, which
each run below sets with signoff sim's --at. Sign-off runs the bench with
1 ns edges.

## 1. Results

The following table gives the copier error at codes 8 and 63 for each edge
time and corner, against the row of -3 to 3 %. Every figure comes from the
schematic. The table was written by `make edges` on 2026-12-22 16:23 UTC, which ran

    signoff sim signoff/column.toml copier --corner tt,ss,ff,sf,fs --at row_edge=1n,5n,10n,20n -j 3 --out build/edges

| Edge (ns) | Corner | Code 8 error (%) | Code 8 within | Code 63 error (%) | Code 63 within |
|-----------|--------|------------------|---------------|-------------------|----------------|
| 1         | tt     | 0.254            | yes           | 0.162             | yes            |
| 1         | ss     | 0.124            | yes           | -0.239            | yes            |
| 1         | ff     | 0.475            | yes           | 0.244             | yes            |
| 1         | sf     | 0.149            | yes           | -0.265            | yes            |
| 1         | fs     | 0.413            | yes           | 0.238             | yes            |
| 5         | tt     | 0.864            | yes           | 0.250             | yes            |
| 5         | ss     | 0.448            | yes           | -0.194            | yes            |
| 5         | ff     | 1.506            | yes           | 0.434             | yes            |
| 5         | sf     | 0.535            | yes           | -0.216            | yes            |
| 5         | fs     | 1.317            | yes           | 0.412             | yes            |
| 10        | tt     | 1.334            | yes           | 0.356             | yes            |
| 10        | ss     | 0.739            | yes           | 0.172             | yes            |
| 10        | ff     | 2.349            | yes           | 0.561             | yes            |
| 10        | sf     | 0.887            | yes           | 0.177             | yes            |
| 10        | fs     | 1.916            | yes           | 0.540             | yes            |
| 20        | tt     | 2.025            | yes           | 0.481             | yes            |
| 20        | ss     | 1.085            | yes           | 0.245             | yes            |
| 20        | ff     | 3.081            | no            | 0.767             | yes            |
| 20        | sf     | 1.250            | yes           | 0.254             | yes            |
| 20        | fs     | 2.607            | yes           | 0.729             | yes            |

The largest edge time at which both errors are within the row at every
corner is 10 ns.
