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
