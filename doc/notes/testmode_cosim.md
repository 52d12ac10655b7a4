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
to 0.01 %. Some readings carry an extra current of about 6.7 nA into monl
(2.66 % at code 8, 1.34 % at code 16, 0.31 % at code 63), which the pixel's
own supply pin does not carry, and others carry none. Which rows carry it
changed with the wait (rows 0, 2 and 13 with the 45 us wait, rows 0, 5 and 7
with 75 us), so it depends on the timing of the monitor phase and not on the
row or its code. The fifteen unselected pixels draw less than 1 nA from their
supply pins in all during every reading of the tt run, so the extra current
comes from none of the pixel supplies. Its source (the conveyor, or a path
into the selected pixel's output that bypasses its supply pin) has not been
found. The monitor bench, which programs its pixel 16 us
before each selection, does not show it.
