# Start-up bench tolerance with the unit-sink DAC

## Failure

With the DAC built from unit sinks (design note "Column-to-column spread and
DAC recovery") the start-up bench gave no settling time at ss and fs:
`signoff sim signoff/column.toml startup --corner ss,fs` printed 296.9 us at
ss and 999 us (no settling inside the run) at fs, with the bias and the DAC
from their schematics. The same bench had given 50.4 us and 50.1 us on a
netlist of the same circuit in which each bit's sinks were one device
counted by m, and the extracted bias gave the same failure as its schematic.

## Cause

The copy whose supplies ramp in 1 us reached 1.952 uA at code 63 within
80 us and then stayed there, 0.7 % below its final value, until the other
copy's supply ramp ended at 1 ms. At that corner of its PWL source the time
step shrank and the current jumped to 1.967 uA, while nbias, ncasc, pref,
ntail and the reference's drain had not moved since 77 us (a run of the
bench's own deck at ss with those nodes saved). The same deck with reltol
1e-5 in place of the sign-off's 1e-4 put the fast copy at 1.968 uA from
144 us on, and it ended at 1.9668 uA. The 0.7 % was therefore the solver's
tolerance on the 790 separate sink transistors, not a slow node of the
circuit, and it was larger than the bench's 0.5 % band.

## Fix

The start-up bench sets reltol 1e-5 for its own run. It then gives 53.1 us
at ss and 52.7 us at fs (extracted bias, DAC schematic), and runs faster
than before (108 s against 129 s for the deck alone at ss).
