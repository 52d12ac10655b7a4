# Monitor conveyor mirror mismatch and output cascode

## Failures

- The first output mirror, with W 8 um, L 4 um bottom devices, had a gain
  error of 2.2 % (one sigma) at code 32 in a 20-seed mismatch run at tt and
  70 C, against the 1 % monitor row.
- With one output cascode, impact ionization under it cost 0.18 % to 0.22 %
  of gain at mon = 3.5 V.

## Fixes

- The bottom devices are stacks of four W 8 um, L 20 um devices. The gain error
  is then 0.31 % (sigma) at code 8 and 0.23 % at code 63. The larger gate
  area slows the mirror, so monl and mon settle within 1 % in 22 to 25 us
  after a selection from display mode at code 8.
- A second output cascode (M5) takes the drain swing off the first.
- The monitor bench therefore reads each point 42.5 us after the selection.
