# Ammeter current rings under trapezoidal integration

## Failure

The copier bench first gave -1.69 % at code 63, where a unit run with an
ideal sink gave +0.03 %. The DAC current read through the 0 V ammeter between
the DAC output and col alternated between 1.558 uA and 2.378 uA from one time
step to the next, while the pixel's own drain current was steady at 1.968 uA.
A reading at one instant therefore took whichever half-step it hit, and two
runs with different save lists gave 2.003 uA and 1.934 uA.

## Cause

A zero-resistance source between two capacitive nodes makes the trapezoidal
method's current ring at half the step rate. The node voltages are correct,
and so is the current's average.

## Fix

Every current in the benches is averaged over a window (1 us, or 0.5 us in
the column bench's bit-plane checks) instead of read at an instant. With that
the copier error at code 63 and tt is +0.07 %, against the pixel's own
drain current.
