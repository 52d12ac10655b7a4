# Precharge buffer stability with its output switch off

## Failure

With the output switch off, the buffer drives only its own output node. The
phase margin then fell to 50 degrees at tt in a unit loop-gain run, against
the 60 degree row.

## Fix

A 10 by 10 um cap_mim_m3_1 (about 200 fF) on the OTA output sets the dominant
pole whatever the switch does. The unit runs then gave at least 71.6 degrees
with the switch off and 89.9 degrees with it on, over the five corners and
codes 8 and 63.
