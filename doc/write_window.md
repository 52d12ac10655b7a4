# Write window of a row slot

A frame holds more latch writes than row slots, so the bit-planes of other
rows are written inside the slot of the row being programmed. A write swings
data, data_b and one row's q and qb by the full supply, and col picks up part
of that. While the precharge buffer holds col (the slot's first 3 us), it
restores col, and after the gate sample (13.5 us) the held gate is cut off
from col. In between, the DAC alone sets the gate, and whatever of the kick
has not decayed by the sample is held. The window is derived at code 1 (31 nA), where
a kick costs most and decays slowest.

## 1. Bench

The window bench programs pixel a in a standard slot at code 1 or 8 (row
strobes with 10 ns edges) and enables it with its first bit. Pixel b, on the
same column lines, stands for another row. It is programmed at the same code
in the slot before, with its latch set to 0, and is written with a 1 by one
250 ns pulse with 10 ns edges at a time (write start) counted from the start
of pixel a's slot. pwm rises 50 ns before the pulse, so that data and
data_b swing by the full supply just before the write. The run with the
write at 100 us, past the end of the run, is the reference.

The copier error is pixel a's LED current against the DAC's own current,
both averaged over 1 us: the DAC's over the 1 us before the gate sample, the
LED's 26.5 us into the slot, and again 30.5 us into the slot to check that
it has settled (LED drift). The added error is the error with the write less
the reference's error at the same corner and code. A run fails when it has
no complete record, when pixel b's latch did not take the write (or, in the
reference, changed), when pixel a is not enabled, when data or data_b take
longer than the gap to reach 95 % of their swing, or when the LED drifts by
more than 0.03 %.

The deck tightens ngspice's reltol to 1e-5 and its charge tolerance to
1e-18 C, since the defaults scatter the charge left on the held gate by up
to 0.2 % at code 1 (design note "Sampled charge and ngspice's tolerances").

Every figure comes from the extracted pixel at both sites, with the column
edge from its schematics. The runs were made by `make window` on 2026-12-23 03:52 UTC,
which ran

    signoff sim curves/column_curves.toml window --corner tt,ss,ff,sf,fs --at code=1,8 --at write_at=0.6u,2.5u,2.8u,2.9u,3.0u,3.1u,5u,8u,11u,13.5u,13.55u,13.575u,13.6u,14.6u,100u --samples 0 -j 6 --out build/window

in 18 min 22 s of wall time.

## 2. Reference

The copier error without a write, the LED drift and the slowest data edge of
all the runs at each corner and code are given in the following table.

| Corner | Code | Copier error (%) | LED drift (%) | Slowest data edge (ns) |
|--------|------|------------------|---------------|------------------------|
| tt     | 1    | +0.588           | +0.0000       | 1.50                   |
| tt     | 8    | +0.316           | +0.0000       | 1.50                   |
| ss     | 1    | +0.286           | +0.0000       | 1.68                   |
| ss     | 8    | +0.165           | +0.0000       | 1.68                   |
| ff     | 1    | +1.152           | +0.0000       | 1.35                   |
| ff     | 8    | +0.587           | +0.0000       | 1.35                   |
| sf     | 1    | +0.409           | -0.0003       | 1.50                   |
| sf     | 8    | +0.229           | +0.0000       | 1.50                   |
| fs     | 1    | +0.800           | -0.0003       | 1.64                   |
| fs     | 8    | +0.423           | +0.0000       | 1.64                   |

## 3. Added error

The following tables give the added error against write time at code 1 and
at code 8. The write end is the end of the pulse's falling edge.

| Write start (us) | Write end (us) | tt     | ss     | ff     | sf     | fs     |
|------------------|----------------|--------|--------|--------|--------|--------|
| 0.600            | 0.860          | +0.208 | +0.174 | +0.240 | +0.176 | +0.237 |
| 2.500            | 2.760          | +0.171 | +0.132 | +0.203 | +0.143 | +0.194 |
| 2.800            | 3.060          | +0.176 | +0.138 | +0.190 | +0.147 | +0.199 |
| 2.900            | 3.160          | +0.168 | +0.130 | +0.216 | +0.143 | +0.192 |
| 3.000            | 3.260          | +0.183 | +0.142 | +0.222 | +0.157 | +0.206 |
| 3.100            | 3.360          | +0.179 | +0.139 | +0.215 | +0.154 | +0.200 |
| 5.000            | 5.260          | +0.126 | +0.075 | +0.174 | +0.111 | +0.135 |
| 8.000            | 8.260          | +0.067 | +0.052 | +0.108 | +0.036 | +0.123 |
| 11.000           | 11.260         | +0.425 | +0.383 | +0.463 | +0.350 | +0.511 |
| 13.500           | 13.760         | +0.238 | +0.137 | +0.471 | +0.192 | +0.306 |
| 13.550           | 13.810         | +0.105 | +0.067 | +0.145 | +0.074 | +0.140 |
| 13.575           | 13.835         | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 13.600           | 13.860         | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 14.600           | 14.860         | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |

| Write start (us) | Write end (us) | tt     | ss     | ff     | sf     | fs     |
|------------------|----------------|--------|--------|--------|--------|--------|
| 0.600            | 0.860          | +0.121 | +0.103 | +0.140 | +0.106 | +0.134 |
| 2.500            | 2.760          | +0.120 | +0.103 | +0.140 | +0.106 | +0.135 |
| 2.800            | 3.060          | +0.120 | +0.103 | +0.140 | +0.106 | +0.135 |
| 2.900            | 3.160          | +0.120 | +0.103 | +0.140 | +0.106 | +0.135 |
| 3.000            | 3.260          | +0.120 | +0.103 | +0.140 | +0.106 | +0.135 |
| 3.100            | 3.360          | +0.121 | +0.103 | +0.138 | +0.106 | +0.134 |
| 5.000            | 5.260          | +0.121 | +0.103 | +0.138 | +0.106 | +0.134 |
| 8.000            | 8.260          | +0.120 | +0.103 | +0.140 | +0.106 | +0.135 |
| 11.000           | 11.260         | +0.108 | +0.088 | +0.128 | +0.092 | +0.123 |
| 13.500           | 13.760         | +0.093 | +0.059 | +0.146 | +0.079 | +0.113 |
| 13.550           | 13.810         | +0.045 | +0.026 | +0.069 | +0.032 | +0.060 |
| 13.575           | 13.835         | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 13.600           | 13.860         | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| 14.600           | 14.860         | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |

A write before the DAC-only phase leaves data at 1 through the gate sample,
whereas the reference raises data only after the sample. Part of the added
error of such a write therefore comes from data's own coupling to the held
gate rather than from the write, which is why the added error does not fall
to zero for writes early in the slot.

## 4. Window

The budget for the added error at code 1 is 0.3 %, a tenth of the
specification's copier limit of 3 %. The first part of the window ends at the
latest swept write end before the DAC-only phase, and the second starts at
the earliest swept write start after the gate sample, such that every swept
write from the slot's start up to that end, and from that start to the
slot's end, is within the budget. A failed run ends a part.

With 10 ns strobe edges, prog_gate_b starts to rise at 13.5 us and
prog_dummy has finished falling at 13.524 us.

A write takes 50 ns for its data and then its 260 ns pulse, so writes
follow each other every 310 ns. The slowest data edge of section 2 is
1.68 ns. The bench has two pixels on the data lines, and
the column's other fourteen add about 50 fF (3.5 fF of extracted wiring a
pixel, a hand estimate), which would lengthen the edge a few times over and
still leave it far inside the gap. The first part also holds the row's own
dark write, and the second its first bit, which must start after prog_col_b
has risen (14.0 us). The following table gives the window and the number of
other rows' writes that fit in it, for each corner alone and for every
corner at once. The last row is the window.

| Corners      | Latest end, first part (us) | Earliest start, second part (us) | Writes, first part | Writes, second part | Writes a slot |
|--------------|-----------------------------|----------------------------------|--------------------|---------------------|---------------|
| tt           | 8.260                       | 13.500                           | 25                 | 4                   | 29            |
| ss           | 8.260                       | 13.500                           | 25                 | 4                   | 29            |
| ff           | 8.260                       | 13.550                           | 25                 | 3                   | 28            |
| sf           | 8.260                       | 13.500                           | 25                 | 4                   | 29            |
| fs           | 8.260                       | 13.550                           | 25                 | 3                   | 28            |
| every corner | 8.260                       | 13.550                           | 25                 | 3                   | 28            |

Over every corner, other rows can be written up to 8.260 us and from
13.550 us, with data changing from 13.500 us. This gives
28 writes of other rows a slot beside the row's own two, 25 in the first
part and 3 in the second.

With each part one swept point narrower, up to 5.260 us and from
13.575 us, 18 writes of other rows fit (15 and 3).
