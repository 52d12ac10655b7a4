# Bias settling after power-up

## Failures

The copier bench at first programmed its code 8 slot 5 us after the supplies
ramped. At ss (0 C) the DAC current was still near zero 7 us after the ramp,
so the first slot sampled a pixel that had not settled and the copier error at
code 8 read +1.8 % (ss) and +2.0 % (fs).

The first slot of every bench was then moved to 30 us. That was still too
early at the cold corners. The start-up bench shows that the DAC current at
code 63 settles within 0.5 % only 43 us (ss) and 44 us (fs) after a 1 us
supply ramp, so the first rows of the copier and column benches were
programmed while the bias was still moving. The copier error at code 8 read
1.64 % at fs, and row 0 of the column bench read 1.66 % below the other
rows at fs and 0.93 % below them at ss, which alone gave a nominal spread of
0.17 %^2 at fs.

## Cause

iref (1.00 uA) alone charges the mirror gates on nbias, tens of picofarads.
The iref diode's cascode (M1) has its gate on ncasc, which stays low until the
start-up device (M13) lifts it, so nbias overshoots while the diode is still
open. Once ncasc rises, the DAC sinks a spike of up to 150 uA at code 63 (fs)
and nbias then falls back to its operating point.

## Fix

The power-up time is 100 us from the end of the supply ramp, the bound of
the start-up row, and the datasheet must state it when it is written. Every
transient bench now starts its first row slot at 110 us, 109 us after its
1 us ramp, which is more than twice the worst settling time found.

The bias itself is unchanged. A faster start needs extra current into nbias,
from a device that must switch off before nbias reaches its operating point
at every corner, and any leakage it keeps adds directly to iref and so to the
DAC's gain. The later slot costs only simulation time (note "Column bench run
time").

## Start-up figures

The start-up bench gives the following figures, from the schematic, with
`signoff sim signoff/column.toml startup --corner tt,ss,ff,sf,fs`. Its
reference is 1 uA with a 0.2 V compliance to its own supply, which ramps
with vdd. The 1 ms ramp settles within 0.5 % before the ramp has ended at
every corner.

| Corner | Settling, 1 us ramp (us) | Settling, 1 ms ramp (us) | Peak, 1 us ramp (uA) | Peak, 1 ms ramp (uA) |
|--------|--------------------------|--------------------------|----------------------|----------------------|
| tt     | 39.2                     | 0                        | 128.5                | 1.97                 |
| ss     | 43.2                     | 0                        | 118.1                | 1.97                 |
| ff     | 31.4                     | 0                        | 113.0                | 2.91                 |
| sf     | 30.3                     | 0                        | 87.0                 | 9.04                 |
| fs     | 44.6                     | 0                        | 150.0                | 1.96                 |

The bench first fed iref from an ideal 1 uA source, which lifted iref
above a supply of a few tens of mV. The same command then gave 38.9 (tt),
43.2 (ss), 31.5 (ff), 30.2 (sf) and 44.4 us (fs) for the 1 us ramp, and a
1 ms ramp peak of 8.58, 5.59, 10.8, 16.1 and 1.96 uA. Note
"Isolated-well junctions of the DAC and bias cascodes" (section 4) gives
the reason for the change.

## Figures before and after

The following table compares the first slot at 30 us with the first slot at
110 us. Every figure comes from the schematic, with
`signoff sim signoff/column.toml copier --corner C` and
`signoff sim signoff/column.toml column --corner C --samples 0`. The spread
is therefore the nominal spread, with no mismatch, and row 0's current is
read from the run's measured.txt (all rows on, after the last slot).

| Figure                           | ss, 30 us | ss, 110 us | fs, 30 us | fs, 110 us |
|----------------------------------|-----------|------------|-----------|------------|
| copier error, code 8 (%)         | 0.404     | 0.124      | 1.640     | 0.413      |
| copier error, code 63 (%)        | -0.239    | -0.239     | 0.240     | 0.238      |
| mean LED current, code 32 (uA)   | 0.99923   | 0.99980    | 0.99820   | 0.99923    |
| nominal spread (%^2)             | 0.0543    | 0.000109   | 0.1733    | 0.000109   |
| row 0 LED current (uA)           | 0.99051   | 0.99994    | 0.98262   | 0.99942    |

Row 0 no longer reads low. Its current is now within 0.03 % of the mean of
the other fifteen rows at both corners.
