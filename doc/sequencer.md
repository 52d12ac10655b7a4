# Test-mode sequencer

## 1. Function

The test-mode sequencer (rtl/test_sequencer.sv, module test_sequencer) runs
a wafer test of the column. It is synthesised for sky130_fd_sc_hd at 1.8 V
and runs from the 10 MHz bench clock. After reset it waits for the power-up
time and for start, programs each of the sixteen rows at its own code with
its latch set to 1, raises test to power the conveyor up, and then selects
one pixel at a time for the tester. It raises done when the last pixel has
been measured.

## 2. Ports

The ports are listed in the following table. Every output is registered and
changes on the rising clock edge. Row strobes keep the polarity of the
column's row lines, at 1.8 V; the row drivers decode them with row and
mon_row and shift them to 5 V.

| Port        | Direction | Width | Function                                                               |
|-------------|-----------|-------|------------------------------------------------------------------------|
| clk         | input     | 1     | clock, 10 MHz                                                          |
| reset_n     | input     | 1     | reset, active low, asynchronous assertion                              |
| start       | input     | 1     | starts the test, remembered if it comes during the power-up time       |
| codes       | input     | 96    | code of row r on codes[6r+5:6r]                                        |
| code        | output    | 6     | DAC code, code[5:0] of the column                                      |
| pre         | output    | 1     | precharge enable                                                       |
| pwm         | output    | 1     | PWM bit written to the addressed row                                   |
| test        | output    | 1     | test mode, conveyor powered up                                         |
| row         | output    | 4     | row being programmed                                                   |
| prog_gate_b | output    | 1     | gate switch strobe of the addressed row, active low                    |
| prog_dummy  | output    | 1     | dummy strobe of the addressed row, high while the dummy is off          |
| prog_col_b  | output    | 1     | column switch strobe of the addressed row, active low                  |
| write       | output    | 1     | latch write strobe of the addressed row, active high                   |
| mon_row     | output    | 4     | row whose monitor switch is selected                                   |
| mon_sel     | output    | 1     | monitor select of row mon_row, active high (mon_sel_b low)             |
| measure     | output    | 1     | measure strobe for the tester                                          |
| done        | output    | 1     | test finished, held until reset                                        |

After reset the outputs are code 0, pre 1, prog_gate_b 1, prog_col_b 1, and
every other output 0. Rows not addressed hold prog_gate_b and prog_col_b at
1 and prog_dummy and write at 0. row and mon_row change only while every
strobe of their kind is at that idle level.

## 3. Parameters

The parameters are listed in the following table, in clock cycles.

| Parameter       | Default | Time at 10 MHz | Function                                        |
|-----------------|---------|----------------|-------------------------------------------------|
| POWER_UP_CYCLES | 1000    | 100 us         | from reset release until the first row slot may start |
| SLOT_CYCLES     | 150     | 15 us          | row slot                                        |
| SETTLE_CYCLES   | 450     | 45 us          | from mon_sel rising to measure rising           |
| MEASURE_CYCLES  | 10      | 1 us           | width of the measure strobe                     |

The first selection charges monl from its parked 0 V, which takes up to
25 us at code 8 on the schematic. The select-to-measure time must therefore
be at least 40 us, and the default of 45 us leaves 5 us beyond that for the
reading to settle within 1 %. A shorter SETTLE_CYCLES is only for benches
that show the readings still settle.

## 4. Row slot

Each row is programmed in one slot with its code on code for the whole slot,
following the display-mode slot of the column. The events are listed in the
following table, in time from the start of the slot (row changes at 0 us).

| Time (us)    | Event                                                       |
|--------------|-------------------------------------------------------------|
| 0.1 to 0.4   | write with pwm 0, so the LED is dark while it is programmed |
| 0.4          | prog_dummy rises, turning the dummy off                     |
| 0.5          | prog_gate_b and prog_col_b fall                             |
| 3.0          | pre falls                                                   |
| 13.5         | prog_gate_b rises                                           |
| 13.6         | prog_dummy falls, one cycle after prog_gate_b has risen     |
| 13.7 to 14.7 | pwm 1                                                       |
| 14.0         | prog_col_b and pre rise                                     |
| 14.1 to 14.5 | write with pwm 1, which sets the latch                      |

The dummy and the gate switch never conduct together, because prog_dummy
rises one cycle before prog_gate_b falls and falls one cycle after it rises.
The row driver must still keep prog_dummy at least 4 ns behind the end of
the prog_gate_b edge at the pixel.

## 5. Sequence

The sequence is given in the following table. Times are from the release of
reset with start already high.

| Time (us)         | Phase                                                    |
|-------------------|----------------------------------------------------------|
| 0 to 100          | power-up, outputs at their reset values                  |
| 100.1 to 340.1    | sixteen row slots, rows 0 to 15                          |
| 340.1             | test rises                                               |
| 340.3             | mon_sel rises for row 0                                  |
| 385.3 to 386.3    | measure high                                             |
| 386.4             | mon_sel falls                                            |
|                   | rows 1 to 15 follow every 46.3 us                        |
| 1081.0            | done rises and test falls                                |

Each monitor step sets mon_row one cycle before mon_sel rises, so the
monitor switches break before they make. mon_sel falls one cycle after
measure, so the charge that the monitor switch and the pixel's output node
take when the switch opens stays outside the strobe.
