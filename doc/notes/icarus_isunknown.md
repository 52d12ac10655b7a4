# Unknown outputs reported by the sequencer bench

## Failure

The first run of the sequencer bench on the model reported a sequencer
output unknown after reset, although every output printed as 0 or 1 at the
same instant.

## Cause

Icarus 13 returns 1 from `$isunknown` of a concatenation of several signals,
whatever their bits. On a single vector it answers correctly.

## Fix

The bench reduces the concatenated outputs with an XOR and compares the
result with x (`(^{...}) === 1'bx`), which is x exactly when a bit is x or z.
The reset test checks each bit of each output on its own.
