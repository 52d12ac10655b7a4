# Column bench run time

The column bench (sixteen pixels, the column edge, sixteen row slots and
three bit-planes) was first timed with a 300 us transient, with
`signoff sim signoff/column.toml column --corner tt`, which runs the typical
corner and the spread row's ten mismatch samples side by side on 8 cores.
The eleven runs took 3 min 46 s of wall time and 20 min 54 s of CPU time, so
one run took about 1.9 min on one core. This is inside the plan's budget of
3 minutes a 16-pixel run.

Since the first row slot moved from 30 us to 110 us (note "Bias settling
after power-up"), the column bench runs 405 us and the monitor bench 875 us.
The runs below were made with `-j 1` while other simulations shared the 8
cores, so they overstate the time of a run on an idle core.

| Bench   | Command                                                              | Transient | Wall time    |
|---------|----------------------------------------------------------------------|-----------|--------------|
| column  | `signoff sim signoff/column.toml column --corner tt --samples 0 -j 1` | 405 us    | 2 min 43 s   |
| monitor | `signoff sim signoff/column.toml monitor --corner tt -j 1`           | 875 us    | 4 min 10 s   |
| monitor | `signoff sim signoff/column.toml monitor --corner sf -j 1`           | 875 us    | 4 min 22 s   |

The column bench stays inside the budget. The monitor bench is the longest
run and was already 19 s over it at 795 us (3 min 19 s at tt, 70 C). It is
now over by more than a minute on a shared machine, which has not been timed
on an idle one. Its nine points each need a 15 us slot and 43 us of
selection, because monl takes up to 25 us to charge from its parked 0 V at
code 8. The droop bench holds a 16.7 ms frame in 13 to 15 s under the same
conditions (tt and ff), since its step may grow to 2 us after the rows.

## Extracted pixel

Once the pixel was drawn, every bench simulates its extracted layout (88 fF
of wiring capacitance and 121 coupling capacitors a pixel) at each of the
sixteen sites. The column bench at tt was timed on one core a run, with
`signoff sim signoff/column.toml column --corner tt --samples 0`, once with
the extracted pixel and once with `--schematic`, side by side with a third
run (the monitor bench) on an otherwise lightly loaded machine.

| Bench   | Pixel     | Wall time  |
|---------|-----------|------------|
| column  | schematic | 2 min 57 s |
| column  | extracted | 3 min 31 s |
| monitor | extracted | 6 min 23 s |

The monitor figure was taken while a whole sign-off run shared all eight
cores, so it overstates an idle core's time. The column bench with the
extracted pixel is 31 s over the plan's budget of 3 minutes a run.

The whole `signoff run signoff/column.toml` with the extracted pixel took
15 min 16 s of wall time and 103 min of CPU time on 8 cores, of which the
spec check took 911 s and the planted fault 4 s. The five monitor runs
start last and set the end of the run.

The CI script in a fresh clone with an empty HOME (`bash .ci/run`, which
builds everything and runs both sign-offs whole) took 19 min 43 s of wall
time on 8 cores, while other simulations shared the machine. Its column
spec check took 1,089 s and the tile's sign-off about 90 s.

With the model bench, the sequencer bench and flow, and the test-mode run
added, the same CI script took 17 min 32 s of wall time and 121 min of CPU
time on 8 cores (column spec check 893 s, its three planted faults 58 s,
the tile's sign-off about 80 s).

## Row strobes at the datasheet's timing

With every row strobe at 10 ns edges and 250 ns writes, the copier bench at
code 1 and with another row's writes, and the monitor bench reading the
display current, the benches were timed at tt before and after the change,
one ngspice thread a run, while other simulations kept the 8 cores at a load
of about 9. Each bench ran with
`signoff sim signoff/column.toml BENCH --corner tt --samples 0`, the column
and monitor benches inside their runs at all five corners. The times are
those of the ngspice run alone, without signoff's own start, and are given in
the following table.

| Bench    | Transient before | Transient after | Before  | After   |
|----------|------------------|-----------------|---------|---------|
| column   | 405 us           | 405 us          | 169 s   | 160 s   |
| monitor  | 875 us           | 875 us          | 286 s   | 259 s   |
| testmode | 1095 us          | 1095 us         | 448 s   | 418 s   |
| copier   | 170 us           | 200 us          | 20 s    | 25 s    |
| settling | 310 us           | 310 us          | 43 s    | 49 s    |
| vf       | 145 us           | 145 us          | 22 s    | 22 s    |
| droop    | 16.94 ms         | 16.94 ms        | 18 s    | 16 s    |

The monitor bench needed no longer period. In a run of its first point at
tt, the display current had settled within 0.5 us of the end of the enable
write, before its 1 us window that ends at the selection. The copier bench runs 30 us longer for its slot at code 1.
