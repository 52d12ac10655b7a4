# Window bench's LED reading at fs

## Failure

The first `make window` on the redrawn pixel failed every run at fs and
code 1 with "LED current not settled": the two LED readings, 8.5 us and
12.5 us after the enable write, differed by 0.039 %, against the bench's
limit of 0.03 % (for example the write at 5 us, 2.9586e-8 A and 2.9597e-8 A).

## Cause

At code 1 (31 nA) the LED and the output node charge from where the dark
write left them. The redrawn pixel adds the LED pad and its riser to led
(5.5 fF of wiring against 0.7 fF), and at fs (0 C) the charge took longer
than the bench allowed.

## Fix

The readings moved 4 us later, to 12.5 us and 16.5 us after the enable
write, and the run to 143 us. The drift limit is unchanged. The rerun gave
a drift of at most 0.0003 % at every corner and code (document "Write window
of a row slot", section 2).
