# Bias settling after power-up

## Failure

The copier bench at first programmed its code 8 slot 5 us after the supplies
ramped. At ss (0 C) the DAC current was still near zero 7 us after the ramp
and nbias settled only after about 15 us, so the first slot sampled a pixel
that had not settled and the copier error at code 8 read +1.8 % (ss) and
+2.0 % (fs) against its pixel's own +0.1 % or so.

## Cause

The bias branches start from 0 V with about 1 uA into several picofarads of
gate and decoupling capacitance (the ncasc decoupling capacitor alone is
about 4 pF).

## Fix

Every bench now starts its first row slot 30 us after the supplies ramp. The
datasheet must state a power-up time before the first row, which is not
characterised yet beyond this.
