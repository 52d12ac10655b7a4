# PWM writes coupling onto the held gate

## Failure

The first extraction of the pixel (`signoff extract` on the pixel alone,
extracted layout) put 0.47 fF between the latch node q and the held gate g,
against 0.08 fF from qb. q and qb swing 5 V in opposite directions on every
PWM write after the gate is sampled, so the difference of 0.39 fF on the
256 fF gate moves it by about 8 mV. At code 8, with a gm/I of about 7 /V,
that is some 5 % of LED current that changes with the PWM bit (hand
calculation from the extracted capacitances).

## Cause

The metal 2 riser that takes q from the latch up to the pull-ups ran beside
the riser from the capacitor's top plate for 4.5 um, 0.6 um away, and across
the source's 4 um gate. Moved 1.9 um further from the top plate's riser, it
still crossed the source's poly and gate contact and left 0.26 fF, about
0.15 fF of it from that crossing.

## Fix

The q riser now leaves the latch at x = 14.4 um, steps on metal 1 across vdd
below the n-well, and climbs at x = 15.95 um, outside the source and the
capacitor. The extraction now gives 0.11 fF from q and 0.08 fF from qb, so
the write moves the gate by about 0.6 mV.
