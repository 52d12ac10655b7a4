# Operating point fails at gmin = 1e-15 S

## Failure

With the configuration's gmin of 1e-15 S, ngspice found no DC operating point
for the bias and DAC alone (direct Newton, gmin stepping and source stepping
all failed). It then fell back to a transient operating point without saying so
in the figures. In that fallback the DAC sank 0.82 uA at code 8 instead of
0.25 uA, and the precharge loop bench converged with drv at 4.99 V, held there
by the 1 F loop-break capacitor. The same circuit converged at once with
gmin = 1e-12 S and gave 0.250 uA.

## Cause

The DAC's off steering branches and cascodes leave nodes whose only
conductance is femtoamp leakage. Newton's method cannot settle them once the
conductance that ngspice adds across each junction is reduced to 1e-15 S,
which the held-gate droop needs (the plan review's finding R4).

## Fix

- Every transient bench starts cold. The supplies ramp from 0 V in 1 us, with
  `uic` and no operating point, and the first row slot starts at 110 us, once
  the bias has settled (note "Bias settling after power-up"). Every latch is
  written before it is read.
- The loop-gain benches (AC) need an operating point, so they set
  `.option gmin=1e-12` in the deck. The loop gain is set by conductances of
  microsiemens, which 1e-12 S does not move, and no leakage is measured there.
- tests/leakage.test holds the configuration's gmin to the kit's junction
  current within a factor of 2.
