# Column bench run time

The column bench (sixteen pixels, the column edge, 325 us of transient with
sixteen row slots and three bit-planes) was timed with
`signoff sim signoff/column.toml column --corner tt`, which runs the typical
corner and the spread row's ten mismatch samples side by side on 8 cores.
The eleven runs took 3 min 46 s of wall time and 20 min 54 s of CPU time, so
one run takes about 1.9 min on one core (with the 300 us transient of that
first version). This is inside the plan's budget of 3 minutes a 16-pixel run.

The monitor bench (sixteen pixels, 795 us) is the longest run and took
3 min 19 s at tt, 70 C, 19 s over the 3-minute budget. Its nine points each
need a 15 us slot and 43 us of selection, because monl takes up to 25 us to
charge from its parked 0 V at code 8. The droop bench holds a 16.7 ms frame in about 9 s,
since its step may grow to 2 us after the rows.
