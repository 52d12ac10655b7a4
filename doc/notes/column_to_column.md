# Column-to-column spread and DAC recovery

## 1. Benches

Every column of a display has its own bias and DAC, so their mismatch is the
display's column-to-column spread. Bench dac_codes (benches/dac_codes.sp)
simulates the bias and the DAC alone with col and rep held at 3.5 V and
solves one operating point at each of the codes 1, 2, 3, 4, 7, 8, 15, 16, 31,
32 and 63. Its rows take 30 mismatch samples at tt (seeds 1 to 30, the kit's
mismatch as signoff draws it). Each spread row holds the mean and 3 sigma of
the output against the code's own number of 31.25 nA LSBs, so both band
edges are printed. A carry counts as non-monotonic in a sample when the upper
code's current does not exceed the lower one's.

Bench recovery (benches/recovery.sp) programs code N in a 15 us row right
after a code 63 row, and again in a 150 us row after a code 63 row, at every
corner, with the datasheet's 10 ns row strobes. The figure is the first
pixel's LED current against the second's. The bench also prints col at the
end of the precharge and 0.1 us before the gate sample, against col before
the long row's gate sample, which is the final gate voltage.

## 2. Before any change

The figures below were taken on the design as signed off, with the bias,
the DAC and the rest of the column edge from their schematics and the
extracted pixel. The spread came from
`signoff sim signoff/column.toml dac_codes --samples 30` and the recovery from
`signoff sim signoff/column.toml recovery --corner tt,ss,ff,sf,fs`.

The spread over the 30 samples is given in the following table.

| Code | Mean - 3 sigma (%) | Mean + 3 sigma (%) | Target (%) |
|------|--------------------|--------------------|------------|
| 1    | -7.91              | 7.67               | within 3   |
| 2    | -4.38              | 5.12               | within 3   |
| 4    | -3.31              | 3.48               | within 3   |
| 8    | -2.23              | 2.38               | within 3   |
| 16   | -2.09              | 2.09               | within 3   |
| 32   | -1.54              | 1.80               | within 1   |
| 63   | -1.29              | 1.47               | within 3   |

No sample was non-monotonic at any of the five carries. The unit sink (W 4 um,
L 10 um) runs in weak inversion at 31.25 nA, so its gm/I of about 20 /V
multiplies the kit's 8.2 mV um threshold mismatch into 2.6 % of one unit's
current (1 sigma), which sets code 1.

The recovery figures are given in the following table. The precharge error
is col at the end of the precharge less the final gate voltage.

| Corner | Code 1 (%) | Code 2 (%) | Code 4 (%) | Code 8 (%) | Code 1 precharge error (mV) |
|--------|------------|------------|------------|------------|-----------------------------|
| tt     | 2.86       | 1.31       | 0.67       | 0.34       | -6.9                        |
| ss     | 2.68       | 1.26       | 0.63       | 0.31       | -6.8                        |
| ff     | 3.00       | 1.41       | 0.72       | 0.37       | -7.9                        |
| sf     | 3.05       | 1.43       | 0.72       | 0.37       | -7.9                        |
| fs     | 2.83       | 1.30       | 0.65       | 0.33       | -6.5                        |

Code 1 misses 2 % at every corner. When a bit switches off, its steering
switch leaves the source of its column-side cascode on a node that only a
small PMOS clamp to vss holds, and the cascode's own subthreshold current
keeps charging it. The current into col then falls only as n U_T C / t. The
replica half does the same, so the precharge lands about 7 mV low at code 1,
and the pixel starts the DAC-only phase with too much current.

## 3. Redesign

### 3.1 Unit sink in strong inversion

A sink's relative error is its gm/I times the kit's threshold mismatch of
8.2 mV um over the root of its gate area, and the kit draws no current-factor
mismatch. In strong inversion at a fixed current and the narrowest device,
that error falls with the square of gm/I, so the unit is made as long as the
headroom allows rather than wide. The unit (xschem/dac_unit.sch) is five
nfet_g5v0d10v5 of W 0.42 um and L 20 um in series, since 20 um is the
longest bin. At 31.25 nA it runs at gm/I of 4.0 to 4.8 /V with a Vgs of 1.15
to 1.32 V over the five corners, and it is within 0.5 % of its saturated
current from 0.44 to 0.50 V of drain voltage. Sixty runs of one unit with
the kit's mismatch at tt gave 0.62 % (1 sigma), against 0.54 % for a unit of
W 0.8 um with twice the area, so the narrow unit was kept. Code 1 needs one
unit to 1 % (1 sigma) for 3 % at 3 sigma, and code 32 adds the reference's
32 units, so both targets hold with margin.

Every bit is 2^k units, and the bias's reference diode is 32 more units of
the same cell, so the ratio of every bit to iref is set by unit counts
alone. The kit shifts a corner's threshold by a factor that grows as the
device narrows, computed from the instance's total width. Each unit device
is therefore its own instance of W 0.42 um in the schematic, and the merged
extraction writes a bit's devices as one of W 0.42 um counted by m, never as
one wide device, so that every bit sees the same corner shift.

The cascodes keep W 1.2 um L 1.2 um a unit, so that every bit's sinks sit
at the same drain voltage. The bias's ncasc diode became W 0.42 um L 20 um,
whose Vgs of 1.50 to 1.63 V at 0.5 uA puts the sink drains at 0.80 to
0.94 V, above the units' knee at every corner. The PMOS reference of the
bias now takes 0.25 uA from three two-device stacks of the unit's device
(7.9 units, within 0.6 % of that ratio over the corners), so its mirror
gives ncasc 0.5 uA and ntail 1 uA from whole units, and vcas takes its
1 uA from the tail gate instead of 32 more units on nbias.

### 3.2 A switched-off bit stops at once

The plan's lever was to take a switched-off bit's cascode gate to vss. That
needs a 5 V switch and a level shifter for each bit, and it disturbs ncasc
as each cascode gate charges again. Instead, a 1.8 V PMOS (pfet_01v8,
W 0.42 um, L 1 um) pulls the source of each switched-off cascode, column
side and dump side, to vddl. The cascode's gate stays on ncasc, 0.1 to
0.2 V below vddl at every corner, so its current stops with the switch. When
the bit turns on again its sink discharges that node in about 0.2 us, inside
the precharge phase. The long channel keeps the pull-up's off current under
0.1 pA at 70 C, where L 0.15 um leaks up to 1.7 nA. The dump-side pull-up
also keeps the dump node from floating, which had made the bias and DAC's
operating point fail to converge.

## 4. After the redesign

The figures below come from the CI run of 2026-12-23 evening (`bash
.ci/run` in a fresh clone), with the merged extractions of the drawn DAC
and bias (design note "Layout of the DAC and the bias") and the extracted
pixel, and the rest of the edge from its schematics.

| Code | Mean - 3 sigma (%) | Mean + 3 sigma (%) | Target (%) |
|------|--------------------|--------------------|------------|
| 1    | -1.78              | 1.34               | within 3   |
| 2    | -1.01              | 1.10               | within 3   |
| 4    | -0.93              | 0.90               | within 3   |
| 8    | -0.61              | 0.61               | within 3   |
| 16   | -0.67              | 0.61               | within 3   |
| 32   | -0.51              | 0.44               | within 1   |
| 63   | -0.40              | 0.34               | within 3   |

No sample was non-monotonic at any of the five carries.

| Corner | Code 1 (%) | Code 2 (%) | Code 4 (%) | Code 8 (%) | Code 1 precharge error (mV) |
|--------|------------|------------|------------|------------|-----------------------------|
| tt     | 0.32       | 0.34       | 0.24       | 0.16       | -1.50                       |
| ss     | 0.36       | 0.32       | 0.22       | 0.14       | -1.69                       |
| ff     | 0.33       | 0.37       | 0.27       | 0.18       | -1.72                       |
| sf     | 0.33       | 0.35       | 0.25       | 0.17       | -1.73                       |
| fs     | 0.33       | 0.35       | 0.24       | 0.17       | -1.38                       |

Every target is met: 3 sigma within 1.8 % at every code and within 0.51 %
at code 32, every sample monotonic, and recovery within 0.37 % at codes 1,
2, 4 and 8. The display-mode overhead at tt is 10.9 uA, against 11.1 uA
before. The same run met every locked row at every corner it finished, but
its test-mode run at ff and sf had not finished after 120 minutes (design
note "Column bench run time"), so function_test was not judged there. The
copier error at code 1 fell to 0.93 to 1.93 % (design note "Copier error at
code 1 with 10 ns row strobes").
