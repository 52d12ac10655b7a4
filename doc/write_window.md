# Write window of a row slot

A frame holds more latch writes than row slots, so the bit-planes of other
rows are written inside the slot of the row being programmed. A write swings
data, data_b and one row's q and qb by the full supply, and col picks up part
of that. While the precharge buffer holds col (the slot's first 3 us) and
after the gate sample (13.5 us) the kick does not reach the held gate. In
between, the DAC alone sets the gate, and whatever of the kick has not
decayed by the sample is held. The window is derived at code 1 (31 nA), where
a kick costs most and decays slowest.

## 1. Bench

The window bench programs pixel a in a standard slot at code 1 or 8 (row
strobes with 10 ns edges) and enables it with its first bit. Pixel b, on the
same column lines, stands for another row. It is programmed at the same code
in the slot before, with its latch set to 0, and is written with a 1 by one
250 ns pulse with 10 ns edges at a time (write start) counted from the start
of pixel a's slot. pwm rises 50 ns before the pulse, so that data and data_b swing
by the full supply just before the write. The run with the write at
100 us, past the end of the run, is the reference.

The copier error is pixel a's LED current against the DAC's own current,
both averaged over 1 us: the DAC's over the 1 us before the gate sample, the
LED's 22.5 us into the slot, and again 26.5 us into the slot to check that
it has settled (LED drift). The added error is the error with the write less
the reference's error at the same corner and code. A run fails when it has
no complete record, when pixel b's latch did not take the write (or, in the
reference, changed), when pixel a is not enabled, when data or data_b take
longer than the gap to reach 95 % of their swing, or when the LED drifts by
more than 0.03 %.

Every figure comes from the extracted pixel at both sites, with the column
edge from its schematics. The runs were made by `make window` on 2026-12-23 01:43 UTC,
which ran

    signoff sim curves/column_curves.toml window --corner tt,ss,ff,sf,fs --at code=1,8 --at write_at=0.6u,2.5u,2.8u,2.9u,3.0u,3.1u,5u,8u,11u,13.5u,13.55u,13.575u,13.6u,14.6u,100u --samples 0 -j 2 --out build/window

in 22 min 33 s of wall time.

## 2. Reference

The copier error without a write, the LED drift and the slowest data edge of
all the runs at each corner and code are given in the following table.

| Corner | Code | Copier error (%) | LED drift (%) | Slowest data edge (ns) |
|--------|------|------------------|---------------|------------------------|
| tt     | 1    | +2.175           | +0.0016       | 1.5                    |
| tt     | 8    | +0.930           | +0.0000       | 1.5                    |
| ss     | 1    | +1.158           | +0.0055       | 1.67                   |
| ss     | 8    | +0.382           | +0.0000       | 1.67                   |
| ff     | 1    | +3.964           | +0.0006       | 1.35                   |
| ff     | 8    | +1.737           | +0.0000       | 1.35                   |
| sf     | 1    | +1.418           | +0.0009       | 1.5                    |
| sf     | 8    | +0.549           | -0.0004       | 1.5                    |
| fs     | 1    | +3.058           | +0.0063       | 1.64                   |
| fs     | 8    | +1.437           | +0.0000       | 1.64                   |

Without any write, the code 1 error is outside -3 to 3 % at ff (+3.96 %), fs (+3.06 %).
The specification holds the copier error at codes 8 and 63.

## 3. Added error

The following tables give the added error against write time at code 1 and
at code 8. The write end is the end of the pulse's falling edge.

| Write start (us) | Write end (us) | tt    | ss     | ff     | sf     | fs    |
|------------------|----------------|-------|--------|--------|--------|-------|
| 0.600            | 0.860          | 0.286 | 0.02   | 0.071  | 0.097  | 0.108 |
| 2.500            | 2.760          | 0.077 | -0.0   | 0.06   | 0.065  | 0.086 |
| 2.800            | 3.060          | 0.098 | -0.028 | 0.07   | 0.054  | 0.29  |
| 2.900            | 3.160          | 0.124 | 0.039  | -0.029 | -0.088 | 0.309 |
| 3.000            | 3.260          | 0.262 | 0.157  | 0.258  | 0.301  | 0.289 |
| 3.100            | 3.360          | 0.388 | 0.123  | 0.28   | 0.295  | 0.543 |
| 5.000            | 5.260          | 0.516 | 0.245  | 0.435  | 0.426  | 0.692 |
| 8.000            | 8.260          | 1.128 | 0.861  | 1.076  | 0.978  | 1.42  |
| 11.000           | 11.260         | 3.449 | 3.108  | 3.426  | 3.004  | 4.061 |
| 13.500           | 13.760         | 2.447 | 0.87   | 4.395  | 1.672  | 3.644 |
| 13.550           | 13.810         | 0.276 | 0.054  | 0.259  | 0.177  | 0.471 |
| 13.575           | 13.835         | 0.0   | 0.0    | 0.0    | 0.0    | 0.0   |
| 13.600           | 13.860         | 0.0   | 0.0    | 0.0    | 0.0    | 0.0   |
| 14.600           | 14.860         | 0.0   | 0.0    | 0.0    | 0.0    | 0.0   |

| Write start (us) | Write end (us) | tt    | ss    | ff     | sf    | fs     |
|------------------|----------------|-------|-------|--------|-------|--------|
| 0.600            | 0.860          | 0.006 | 0.046 | 0.063  | 0.047 | 0.049  |
| 2.500            | 2.760          | 0.006 | 0.046 | 0.063  | 0.047 | 0.056  |
| 2.800            | 3.060          | 0.019 | 0.081 | -0.046 | 0.085 | 0.037  |
| 2.900            | 3.160          | 0.019 | 0.077 | -0.013 | 0.084 | 0.033  |
| 3.000            | 3.260          | 0.034 | 0.048 | 0.1    | 0.086 | 0.016  |
| 3.100            | 3.360          | 0.019 | 0.081 | 0.139  | 0.073 | -0.019 |
| 5.000            | 5.260          | 0.019 | 0.081 | 0.003  | 0.073 | -0.019 |
| 8.000            | 8.260          | 0.02  | 0.081 | 0.041  | 0.079 | -0.018 |
| 11.000           | 11.260         | 0.104 | 0.163 | 0.149  | 0.178 | 0.058  |
| 13.500           | 13.760         | 0.811 | 0.272 | 1.738  | 0.569 | 1.161  |
| 13.550           | 13.810         | 0.053 | 0.057 | 0.138  | 0.069 | 0.052  |
| 13.575           | 13.835         | 0.0   | 0.0   | 0.0    | -0.0  | -0.0   |
| 13.600           | 13.860         | 0.0   | 0.0   | 0.0    | -0.0  | -0.0   |
| 14.600           | 14.860         | 0.0   | 0.0   | 0.0    | 0.0   | 0.0    |

## 4. Window

The budget for the added error at code 1 is 0.3 %, a tenth of the
specification's copier limit of 3 %. The first part of the window ends at the
latest swept write end before the DAC-only phase, and the second starts at
the earliest swept write start after the gate sample, such that every swept
write from the slot's start up to that end, and from that start to the
slot's end, is within the budget. A failed run ends a part.

A write takes 50 ns for its data, which is more than the slowest data edge
of section 2, and then its 260 ns pulse, so writes follow each other every
310 ns. The first part also holds the row's own dark write, and the
second its first bit, which must start after prog_col_b has risen (14.0 us).
The following table gives the window and the number of other rows' writes
that fit in it, for each corner and for every corner at once.

| Corners      | Latest end, first part (us) | Earliest start, second part (us) | Writes, first part | Writes, second part | Writes a slot |
|--------------|-----------------------------|----------------------------------|--------------------|---------------------|---------------|
| tt           | 3.260                       | 13.550                           | 9                  | 3                   | 12            |
| ss           | 5.260                       | 13.550                           | 15                 | 3                   | 18            |
| ff           | 3.360                       | 13.550                           | 9                  | 3                   | 12            |
| sf           | 3.160                       | 13.550                           | 9                  | 3                   | 12            |
| fs           | 3.060                       | 13.575                           | 8                  | 3                   | 11            |
| every corner | 3.060                       | 13.575                           | 8                  | 3                   | 11            |

Over every corner, other rows can be written up to 3.060 us and from
13.575 us, 11 writes a slot (8 and 3) beside the row's own two.
