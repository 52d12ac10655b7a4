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

## Extracted DAC and bias

Once the DAC and the bias were drawn, the column bench simulates their
merged extractions (design note "Layout of the DAC and the bias"). Its
ngspice run at tt was timed alone on an otherwise idle machine, with
`signoff sim signoff/column.toml column --corner tt --samples 0 -j 1`, as
in the following table. Every run took the same 49,400 time points.

| DAC and bias                                          | Solver | Run    |
|-------------------------------------------------------|--------|--------|
| schematics before the redesign (108 and 14 devices)   | Sparse | 165 s  |
| unit-sink schematics, each level one device by m      | Sparse | 184 s  |
| merged extractions (167 and 25 devices, 2,439 capacitors) | Sparse | 239 s  |
| the same, couplings under 0.1 fF left out             | Sparse | 209 s  |
| merged extractions                                     | KLU    | 169 s  |

The extracted DAC couples its 117 nodes through 2,347 capacitors, a third of
all pairs, which Sparse factors slowly. KLU gave the same LED currents to
six digits, so every transient bench now sets `.option klu`. The noise bench
keeps Sparse, since KLU breaks .noise.

## A slower machine

The CI run of the project with the drawn DAC and bias in every column bench
failed after 4,409 s, where the runs before it had taken 1,190 to 1,318 s.
Its log was not kept, and the part printed (the bias's SIGNOFF PASS and the
open items) names no missed row, so its cause was not read from it. The
same CI script in a fresh clone on the machine of this section was stopped
by hand after 25 minutes: the column runs at the five corners had each
taken 11 to 13 minutes with eight runs side by side, and the five test-mode
runs had used 23 minutes of CPU each and were still running. signoff stops
a run after 30 minutes unless its bench sets another time-out, so those
runs would have failed.

The machine is slower than the one of the sections above. On it, the
column bench of the design before the DAC's redesign (`make column` at the
commit that precedes it, which also builds the pixel's layout) took
7 min 15 s, against 165 s on that machine. The column bench with the
merged extractions took 525 s at tt alone (the deck that signoff wrote, run
by ngspice by hand with `rusage all`): 49,380 time points, 130,041
iterations, 341 s of device load, 77 s of factoring and 14 s of solving.
Its first 60 us took 56 s alone and 82 s with four such runs side by side,
so runs that share the machine slow one another by half as much again.

Two ways to shorten the run were tried on that deck at tt, in three runs
side by side, and their LED currents compared with those of the run above
(the unchanged deck was not run beside them, so the times compare only
with one another; on the first 60 us, four runs side by side, bypass took
66 s against 82 s unchanged):

| Change                              | Run   | LED currents at code 32 moved by |
|-------------------------------------|-------|----------------------------------|
| `.option bypass=1`                  | 589 s | up to 0.084 %, dark currents up to 27 % |
| transient step 20 ns in place of 10 | 497 s | up to 0.062 %                    |
| transient step 50 ns in place of 10 | 379 s | up to 0.065 %, not alike from pixel to pixel |

The spread row reads differences of about 0.05 % between pixels (its
3 sigma is 0.14 %), so neither change was taken. The three 16-pixel
benches (testmode, monitor and column) now set their own time-outs in
signoff/column.toml: 120, 90 and 60 minutes.

## The test-mode run at 70 C

In the CI run of 2026-12-23 evening, with those time-outs, the runs took
the times in the following table of wall time, with eight to twelve runs
side by side (the first 27 minutes shared with `make wells`, and later
minutes with the runs below).

| Bench    | tt         | ss         | ff                     | sf                     | fs         |
|----------|------------|------------|------------------------|------------------------|------------|
| column   | 16.2 min   | 16.0 min   | 18.7 min               | 19.7 min               | 18.2 min   |
| monitor  | 40 min     | 39 min     | 50 min                 | 33 min                 | 41 min     |
| testmode | 34.9 min   | 31.4 min   | stopped at 120 min     | stopped at 120 min     | 24.8 min   |

The column bench's ten mismatch samples at tt took 10.7 to 18.8 minutes
each. At ff and sf the test-mode run had used 92 and 80 minutes of CPU
time when signoff stopped it. Both corners are the ones at 70 C. The
test-mode deck that signoff wrote at ff, cut to 150 us and run by hand
beside the same cut at tt, took 317 s against 330 s with the same number
of time points (16,660 and 16,612), and cut to 200 us it took 412 s. Cut
to 400 us, it had not finished after 34 minutes, with three longer cuts
beside it, and was stopped there. The time is therefore lost
after 200 us. The test-mode run's time-out was raised to 240 minutes
before its cause was found.

### Cause: KLU while the monitor line climbs

The same deck at ff, run by hand with its transient written to a raw file
as it ran (`ngspice -b -r`, every node saved from 150 us), passed every row
slot at the regular 100 time points a microsecond (the 10 ns step) and took
about 10 minutes to reach 345 us. There the programming ends, test rises
and the first pixel is selected: the park switch lets go of the monitor
line, and with no LED bonded the pixel's current charges the line from 0 V
up past vtest while the conveyor's gate slews down from the supply on its
compensation capacitor. Over that climb (345 to 348.5 us) the run took 566
to 1,053 time points a microsecond, with steps falling from 10 ns to 39 ps
and doubling back, and each point took about 30 times as long as before:
3.4 us of it took 27 minutes. Nothing in the circuit moves that fast: the
monitor line rises smoothly at about 1.5 V/us, while the conveyor's vcn2
moved by a few uV from point to point and the current into mon by 5 %, at
1.2 nA. At tt (27 C) the same stretch ran at 100 points a microsecond. The
deck at ff set to 27 C also crawled there (920 time points in 345 to 346 us
before it was stopped), so the ff process, and not the temperature alone,
brings it on.

The deck at ff with the same start, run by hand with ngspice's Sparse
solver in place of KLU, passed 345 to 360 us at 100 points a microsecond.
A smaller deck (bias, test level shifter and conveyor, with 250 nA into
the monitor line) ran at the regular rate with KLU, so the run's size
matters. KLU reuses the pivot order of its first factorisation; this was
not proven to be the cause, only that Sparse does not crawl.

The test-mode bench therefore uses Sparse. `signoff sim signoff/column.toml
testmode` at tt, ff and sf, run side by side with three other runs:

| Corner | Wall time | Rows judged | Worst reading against its pixel |
|--------|-----------|-------------|---------------------------------|
| tt     | 1,882 s   | 0 pixels outside 1 % | -0.061 % (the KLU run in CI: -0.061 %) |
| ff     | 1,814 s   | 0 pixels outside 1 % | -0.176 % |
| sf     | 1,877 s   | 0 pixels outside 1 % | -0.369 % |

The monitor bench selects pixels the same way. At ff, run beside the above,
it took 1,564 s with Sparse, with the same display error as the CI run
(-0.532 %), where the same deck with KLU was still running after 35 minutes
of CPU; it uses Sparse too. The column bench, whose monitor line stays
parked, keeps KLU, which ran it at tt in 169 s against Sparse's 239 s
(section "Extracted DAC and bias"); at ff, run side by side with `signoff
sim ... column --corner ff --samples 0`, KLU took 9 min 52 s and Sparse 12
min 50 s, with the same mean LED current at code 32 (0.99449 uA) and
overhead (11.075 uA) and a spread of 0.00013 and 0.00010 %^2. The test-mode
run's time-out is now 120 minutes.

The tile's copier bench (signoff/pixel_tile.toml), which programs the
extracted tile from two column edges with the extracted DAC and bias, had
taken more than 20 minutes a corner in the CI run with KLU. At ff, run
beside the runs above, its run with KLU had not finished after
44 minutes of CPU and was stopped; a raw file written as it ran showed it
taking 1,345 time points, about 0.35 s each, for the first 1.8 us, the
supplies' ramp. The same bench with Sparse took 7 min 45 s, with a copier
error at code 8 of 0.950 %. It uses Sparse too, with a time-out of 60
minutes.

### The CI run with Sparse

The CI script in a fresh clone with an empty HOME on 2026-12-24 (all four
sign-offs SIGNOFF PASS) took 7,097 s, with one `make wells` run beside it
for its first 20 minutes. Its runs took the wall times of the following
table, eight runs side by side (from each run folder's deck to its
figures).

| Bench    | tt       | ss       | ff       | sf       | fs       | mismatch samples at tt |
|----------|----------|----------|----------|----------|----------|------------------------|
| testmode | 38.9 min | 38.6 min | 38.5 min | 35.7 min | 35.5 min |                        |
| monitor  | 29.3 min | 29.7 min | 28.6 min | 30.4 min | 29.0 min |                        |
| column   | 14.7 min | 14.5 min | 15.4 min | 16.0 min | 14.4 min | 10.2 to 14.7 min       |

The monitor bench, which took 33 to 50 minutes with KLU in the CI run of
2026-12-23, took 29 to 30 with Sparse, and the test-mode run finished at
every corner. The column sign-off's spec items took 5,973 s and its faults
428 s; the tile's spec items took 492 s. The plan's 30 minutes for the
whole CI run are not met on this machine.

### The CI run with the supply benches

The CI script in a fresh clone with an empty HOME on 2026-12-24, with the
supply and offset benches added (column SIGNOFF OPEN on three of the
project's own supply rows, the other three sign-offs SIGNOFF PASS), took
2,633 s on a faster machine than the run above, with nothing else running.
Its runs took the wall times of the following table, eight runs side by side
(from each run folder's deck to its figures).

| Bench    | tt       | ss       | ff       | sf       | fs       | mismatch samples at tt |
|----------|----------|----------|----------|----------|----------|------------------------|
| testmode | 11.7 min | 12.6 min | 12.7 min | 12.1 min | 11.3 min |                        |
| monitor  | 9.8 min  | 10.2 min | 9.6 min  | 10.9 min | 9.6 min  |                        |
| column   | 4.3 min  | 4.5 min  | 4.3 min  | 4.9 min  | 4.1 min  | 3.6 to 4.3 min         |

The column sign-off's spec items took 2,079 s and its faults 190 s; the
tile's spec items took 250 s. Summed over the column's runs, the column
bench took 3,724 s, the test-mode run 3,625 s, the monitor bench 3,000 s,
the recovery bench 1,750 s (20 runs) and the supply and offset benches 513
and 359 s: about 14,600 s in all, so that eight cores need about 30 minutes
for the column's benches alone. A second run of the CI script later that
day, with two other ngspice runs beside it for its first ten minutes, took
2,325 s (column spec items 1,838 s), and a third, with nothing else
running, 1,985 s (column spec items 1,562 s); both gave the same sign-off
tables. The plan's 30 minutes for the whole CI run are not met.
