# Copier error at code 1 with 10 ns row strobes

## Failure

With every row strobe at the datasheet's 10 ns edge, 250 ns latch writes and
a second row written at both edges of the write window, the copier bench
gives these errors at code 1 (31.25 nA), against the project's own row of
-3 to 3 %. The figures come from the pixel's extracted layout with the column
edge from its schematics, run with
`signoff sim signoff/column.toml copier --corner tt,ss,ff,sf,fs --samples 0`.

| Corner | Code 1 error (%) | Code 8 error (%) | Code 63 error (%) |
|--------|------------------|------------------|-------------------|
| tt     | 3.50             | 1.12             | 0.30              |
| ss     | 2.28             | 0.59             | -0.22             |
| ff     | 5.16             | 2.00             | 0.54              |
| sf     | 2.59             | 0.77             | -0.24             |
| fs     | 4.64             | 1.69             | 0.47              |

Code 1 misses the row at tt, ff and fs. Codes 8 and 63 stay within their
rows at every corner.

## Cause

The error is the residual charge of the gate switch, the same as in the note
"Copier error with slow row-strobe edges". It moves the held gate by a
voltage that hardly depends on the code, and that voltage costs gm/I of the
current, which is largest at code 1, where the source runs in weak
inversion. The edge sweep (document "Copier error against row-strobe edge
time", section 1) gives 1.72 % at code 1 and tt with 1 ns edges, rising to
3.50 % at 10 ns.

The writes of the other row add little. At tt, the same deck gave 3.29 %
with neither the second row's writes nor the extra pwm toggles, 3.40 % with
the toggles alone and 3.50 % with both. The LED current at code 1 is settled
when it is read. At tt it comes within 0.1 % of its final value about 2 us
after the enable write starts, and the bench reads it over the 1 us window
that ends 5.45 us after that, checking it against the 1 us before.

## Fix

The pixel was redrawn with a second MIM capacitor stacked on the first
(design note "Pixel under the bonded LED array"), which takes the held
gate's capacitance from 242 fF to 429 fF drawn and so nearly halves the
voltage that the same residue leaves on it. The same bench, with the early
write moved to the end of the derived window (5.26 us, document "Write
window of a row slot"), then gives the errors in the following table
(`make edges`, the 10 ns rows, extracted pixel).

| Corner | Code 1 error (%) | Code 8 error (%) | Code 63 error (%) |
|--------|------------------|------------------|-------------------|
| tt     | 1.88             | 0.58             | 0.27              |
| ss     | 1.55             | 0.39             | 0.18              |
| ff     | 2.60             | 0.85             | 0.37              |
| sf     | 1.74             | 0.46             | 0.18              |
| fs     | 2.18             | 0.70             | 0.35              |

Code 1 is within the row at every corner. About half of what is left at
code 1 is not the gate switch's residue but the DAC's slow recovery after
the code 63 slot that precedes it in this bench (review of the drawn pixel,
finding D6). The window bench, whose code 1 slot follows a row at the same
code, gives 0.29 % (ss) to 1.15 % (ff) at code 1 without a write.

## After the DAC's recovery was mended

The DAC was then rebuilt from strong-inversion unit sinks with pull-ups
that stop a switched-off bit at once (design note "Column-to-column spread
and DAC recovery"), and every bench simulates the merged extraction of the
drawn DAC and bias. The copier bench in the CI run of 2026-12-23 (extracted
pixel, DAC and bias, the rest of the edge from its schematics) gives the
errors in the following table.

| Corner | Code 1 error (%) | Code 8 error (%) | Code 63 error (%) |
|--------|------------------|------------------|-------------------|
| tt     | 1.29             | 0.63             | 0.27              |
| ss     | 0.93             | 0.41             | 0.18              |
| ff     | 1.93             | 0.95             | 0.36              |
| sf     | 1.06             | 0.50             | 0.18              |
| fs     | 1.64             | 0.77             | 0.35              |

Code 1 fell by 0.54 to 0.68 % at every corner, which is the share that the
DAC's recovery had taken. What is left is the gate switch's residue. Codes
8 and 63 moved by at most 0.10 % (code 8, ff), and remain within 1 %.
