# Sequencer logic in the transistor run

The test-mode bench (benches/testmode.sp) runs the sequencer in Icarus
through ngspice's d_cosim, with the bench's row decode and clock in
benches/testmode_top.sv. Four traps were met on the first runs.

The Icarus interface of d_cosim passes one 32-bit word per port, so a wider
port loses every bit above bit 31 (they read as z or x in Verilog). A single
99-bit input vector left reset_n floating and the sequencer never started.
The bench's top module therefore splits its inputs and outputs into ports of
32 bits or fewer, and the deck lists every port's bits most significant
first.

An adc_bridge with a threshold band passes each slow edge through the
unknown state, and Verilog counts both 0 to x and x to 1 as a rising edge.
The sequencer then counted two cycles per clock and the first row slot came
after 52 us instead of 100 us. Both thresholds of the input bridge are
therefore at half the logic supply.

A 10 MHz pulse source in the deck puts four breakpoints in every clock
period, and ngspice restarts its step at 0.1 ns after each of them. A
20 us run then took 5,961 time points against 2,115 without the source, and
the whole run would have taken about 20 minutes. The clock therefore runs in
the bench's Verilog top, where it reaches no analog node.

With the clock inside Icarus, an output of the sequencer could fall inside
an analog step that ngspice then shortened. Icarus cannot step back, so the
interface printed "time reversal" errors (eight in the first full run at
tt), which void the run. The outputs are held 20 ns (the d_cosim delay), two
maximum steps, so that no output lands inside a step in progress. A 125 us
run then printed none. The delay shifts every output by the same 20 ns.

ngspice lowers trtol from 7 to 1 wherever an XSPICE device is present. The
deck sets xtrtol to 7, the time-step control of every other bench; trtol 1
gave more time-reversal errors, not fewer.

## Results of the first full runs

The bench was run at every corner with
`signoff sim signoff/column.toml testmode -j 2`. Every run programmed the sixteen rows
(codes 8, 63, 16, 48, 32, 8, 63, 24, 40, 56, 12, 32, 63, 8, 20 and 44 for
rows 0 to 15), read each row exactly once and raised done, with no interface
error. The row function_test is not met and stands in signoff/pending with
its figure, while the bench runs in every sign-off. The results are given in the following table (schematic
column edge, extracted pixel at all sixteen sites).

| Corner | Pixels outside 1 % | Worst error (%) | Wall time  |
|--------|--------------------|-----------------|------------|
| tt     | 3                  | 2.67            | 9 min 24 s |
| ss     | 3                  | 2.01            | 9 min 24 s |
| ff     | 3                  | 2.55            | 5 min 52 s |
| sf     | 2                  | 1.73            | 5 min 52 s |
| fs     | 3                  | 2.64            | 5 min 26 s |

The tt and ss runs shared the machine with other simulations (load average
near 6), and ff, sf and fs ran on a quieter machine. A single tt run on an idle
machine, before the 20 ns output delay, took 5 min 40 s.

The misses are not settling. A separate run at tt with a select-to-measure
time of 75 us, which averaged the monitor current over 1 us windows from
30 us to 75 us after each selection, gave the same reading in every window
to 0.01 %. Which rows missed changed with the wait (rows 0, 2 and 13 with
the 45 us wait, rows 0, 5 and 7 with 75 us), so the misses depended on the
timing of the monitor phase and not on the row or its code.

## Cause

The tt deck of the CI run was rerun by hand with a 0 V ammeter in each
pixel's monl and col connection and every node saved. In the ten readings
that carried the extra current, the selected pixel's supply current and its
monl current agreed within 0.05 nA when averaged up to 50 ns before the end
of the strobe, or over the 10 us before the strobe, and the monitor current
agreed with both within 1.2 nA (0.06 %). Only the supply current averaged
over the whole strobe was 6.1 to 6.9 nA low.

The sequencer raised mon_sel and dropped it on the same clock edge as the
end of measure. When the monitor switch opens, the pixel's output node
swings from the monl level back to near vdd, and the storage node moves by
about 6 mV through the source's gate-drain capacitance. That charge runs
through the supply pin within nanoseconds. The strobe's end is read where
measure falls through 0.9 V, and in some readings the first part of the
select edge had already begun, depending on where ngspice placed its time
points. About 7 fC of the switching charge then fell inside the 1 us
average of the supply current, which is 7 nA. The monitor current did not
move, because the conveyor's output responds far more slowly than the edge.
The extra current was therefore an error of the reference, not of the
monitor.

## Fix

The sequencer now drops mon_sel one cycle (100 ns) after measure falls, so
the whole switching charge lies outside the strobe. This is also what a
tester needs, because a reading must not include the turn-off of the switch
that it measures. Each monitor step is one cycle longer (46.3 us), and the
planted early-measure fault was regenerated against the new source.

## Results after the fix

The bench was rerun at every corner with
`signoff sim signoff/column.toml testmode --corner X` after the fix
(schematic column edge, extracted pixel at all sixteen sites). Every
reading is within 1 % of its pixel's own current, and the row function_test
is met at every corner. The results are given in the following table.

| Corner | Pixels outside 1 % | Worst error (%) |
|--------|--------------------|-----------------|
| tt     | 0                  | 0.090           |
| ss     | 0                  | -0.059          |
| ff     | 0                  | -0.174          |
| sf     | 0                  | -0.364          |
| fs     | 0                  | -0.067          |

The tt run took 5 min 58 s of wall time with about six other simulations on
the machine. In the CI run of the same design (clean clone, eight runs side
by side), the five testmode runs took 5 min 52 s (fs) to 6 min 40 s (ss) of
wall time each, the longest runs of the sign-off, and the whole CI script
took 19 min 43 s.
