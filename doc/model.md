# Real-number model of the column

## 1. Design

model/column.sv (module column) describes the column as real numbers for
Icarus 13 (`iverilog -g2012`). It is a model for simulation and is not
synthesisable. The DAC is six bit weights, each pixel copies the DAC current
with an error that depends on that current, the held current drifts at a
fixed rate, and the monitor copies the selected pixel's current to mon
through a gain and an offset. Every number comes from a parameter file that
the model reads at the start of a run, so the model carries the block runs
of one corner and no constant of its own apart from the monitor settling
time (section 3).

## 2. Equations

The DAC current at code c, with bit k of the code written c_k and the
current of bit k alone written w_k, is

    I_dac(c) = sum over k of c_k * w_k

The copier error (in %) against the DAC current I (in uA) is

    e(I) = A + B / sqrt(I)

A and B are fitted exactly through the two measured points, the errors at
I_dac(8) and I_dac(63). The residual channel charge after the dummy moves the
held gate by q/Cs, and that costs gm/I of the current. In strong inversion
gm/I falls as 1/sqrt(I), which gives the B term. The A term carries what
does not scale with the current, such as the output conductance under the
cascode. A 1/I form would describe a fixed current offset instead, and
would put the error at code 32 closer to that at code 63. Code 32 is never a
fitting point, so the model's current at code 32 is a prediction.

A pixel programmed at code c holds

    I_held = I_dac(c) * (1 + e(I_dac(c)) / 100)

and drives its LED with

    I_led(t) = I_held * (1 + D * (t - t_s) / 100)    while its latch holds 1
    I_led(t) = 0                                    while its latch holds 0

where D is the droop rate in %/ms, t_s the instant the gate was sampled and
t in ms. In test mode the monitor current is

    I_mon = G * (sum of the selected pixels' currents) + O

with G the monitor gain and O the offset in uA.

## 3. Parameters

The parameter file holds one `name value` pair a line. Blank lines and lines
whose first character other than a space is `#` are skipped, and every other
line must be a known name and one finite number. Each of the eleven names
must appear exactly once. The model stops with an error on a missing file and
on a missing, repeated, unknown or garbled name. The names are listed in the
following table.

| Name | Unit | Meaning | Source |
|------|------|---------|--------|
| dac_bit0_ua to dac_bit5_ua | uA | current of each DAC bit alone, nominally 0.03125 * 2^k | DAC block run at the corner |
| copier_error_code8_pct | % | LED current of a pixel programmed at code 8 against the DAC's own current | copier block run at the corner |
| copier_error_code63_pct | % | the same at code 63 | copier block run at the corner |
| droop_pct_per_ms | %/ms | change of a held LED current, negative when it falls | droop block run at the corner's temperature |
| monitor_gain | | slope of mon current against pixel current | monitor block run, codes 8 and 63 |
| monitor_offset_ua | uA | mon current extrapolated to zero pixel current | monitor block run, codes 8 and 63 |

Every bit weight must be positive, because the copier fit takes the square
root of the DAC current.

The module parameters are listed in the following table. The column's own
figures are for the defaults.

| Parameter | Default | Meaning |
|-----------|---------|---------|
| ROWS | 16 | rows of the column |
| COLUMNS | 1 | columns sharing the row strobes, each with its own code, pwm and mon |
| SUBPIXELS | 1 | pixels at each site, 2 for ping-pong sub-pixels |
| MONITOR_SETTLE_NS | 25000 | time from a change of selection until mon carries the pixel current |
| REFRESH_NS | 100 | period at which the LED currents are updated for droop |

MONITOR_SETTLE_NS is the settling time of monl and mon from display mode at
code 8 on the schematic (22 to 25 us, design note "Monitor conveyor mirror
mismatch and output cascode").

## 4. Interface

The ports are listed in the following table. Per-row inputs are packed
vectors with bit r for row r.

| Port | Direction | Type | Function |
|------|-----------|------|----------|
| code | input | logic [COLUMNS-1:0][5:0] | DAC code of each column |
| pre | input | logic | precharge enable, accepted and not used |
| pwm | input | logic [COLUMNS-1:0] | PWM bit of each column |
| test | input | logic | test mode |
| vtest | input | real | conveyor voltage in V, 2.5 to 3.5 V in test mode |
| frame | input | logic | sub-pixel that drives, used only when SUBPIXELS is 2 |
| prog_gate_b | input | logic [ROWS-1:0] | gate switch, active low |
| prog_dummy | input | logic [ROWS-1:0] | dummy strobe, high while the dummy is off |
| prog_col_b | input | logic [ROWS-1:0] | column switch, active low |
| write | input | logic [ROWS-1:0] | latch write, active high |
| mon_sel_b | input | logic [ROWS-1:0] | monitor switch, active low |
| led_ua | output | real [ROWS][COLUMNS][SUBPIXELS] | output current of each pixel in uA |
| mon_ua | output | real [COLUMNS] | monitor current of each column in uA |

The outputs are unpacked arrays of real, which Icarus 13 accepts as ports.
A testbench can also read the held currents (held_ua), the latches (latch)
and the functions dac_ua(code) and copied_ua(code) hierarchically. The
parameter file is named by the plusarg `+parameters=FILE`.

## 5. Operation

### 5.1 Display mode

A pixel samples the copied current when prog_gate_b rises while prog_col_b
is still low, and the droop of that pixel starts at that instant. Its latch
follows pwm while write is high and holds the last value afterwards. The LED
current follows equation I_led above, so a bit-plane of PWM is seen as the
latch pattern that the writes leave. A pixel sinks nothing until its first
programming, as its gate starts at vdd.

### 5.2 Test mode

With test high, a pixel whose monitor switch is off has no output current,
since no LED is bonded. The currents of the selected pixels flow into monl.
mon carries only the offset until MONITOR_SETTLE_NS after the last change of
selection or of test, and then follows I_mon. With test low, mon is 0.

### 5.3 Ping-pong sub-pixels

With SUBPIXELS set to 2, each site holds two pixels, after the thesis on GaN
LED microdisplay drive circuits (section 13.1, "Use of sub-pixels, ping-pong
control principle"). The sub-pixel whose index equals frame drives and takes
the latch writes, and the other is programmed and held dark. Toggling frame
at each new frame swaps the roles.

## 6. Prediction

`tclsh model/run_model.tcl PARAMETER_FILE` compiles the model with the
testbench model/predict.sv and prints three figures. It exits non-zero with
a message when the file is missing or bad, or when the model does not
compile or run. The figures are listed in the following table.

| Figure | Definition |
|--------|------------|
| model_iled_code32_ua | held current of row 0 programmed at code 32 in one row slot, read at the end of the slot, droop excluded |
| model_inl_lsb | INL of largest magnitude over the 64 codes, end-point fit, with its sign |
| model_dnl_lsb | DNL of largest magnitude over codes 1 to 63, with its sign |

`tclsh model/run_linearity.tcl PARAMETER_FILE OUTPUT` compiles the model
with model/linearity.sv instead and writes the DAC current, INL and DNL at
every code to OUTPUT, on the same definitions, for the datasheet's plot.

Both linearity figures are in LSB of the model's full scale divided by 63.
The end-point INL of a binary-weighted DAC is odd about mid-code, so its
largest magnitude always occurs twice with opposite signs, and the figure
takes the sign at the lower code.

The tests in tests/model.test run the runner on hand-computed parameter
files. The results of `tclsh tests/all.tcl` on this branch are given in the
following table (model figures).

| Case | model_iled_code32_ua | model_inl_lsb | model_dnl_lsb |
|------|----------------------|---------------|---------------|
| model_known.txt, also reordered | 0.9966667 (hand: 1 - 1/300) | -0.25 (hand: -1/4) | 0.2857143 (hand: 2/7) |
| model_signs.txt | 1.005993 (hand: 1.005993) | -1.5 (hand: -1.5) | 3 (hand: 3.0) |

In the second case the copier errors have opposite signs and bit 5 is
1.5 LSB heavy. A copier error of the wrong sign would give 1.004007 uA, and a
1/I fit 1.007542 uA.

## 7. Sequencer bench

benches/sequencer_check.sv runs rtl/test_sequencer.sv against the model,
with row drivers that decode row and mon_row into per-row strobes, and
counts failures. The rules that it checks are listed in the following
table.

| Rule | Value |
|------|-------|
| first row slot after reset release | at least 100 us |
| row order and slot period | rows 0 to 15 once each, every 15.0 us |
| precharge with the pixel on col, from prog_col_b falling to pre falling | at least 2.5 us |
| DAC alone, from pre falling to prog_gate_b rising | at least 10.5 us |
| dummy off before the gate switch turns on, on only after it turns off | at least one clock cycle |
| gate switch on only while the column switch is on | always |
| column switch off only after the sample and the dummy's turn-on | always |
| code at the sample | the row's own code, steady since prog_col_b fell |
| latch writes | never while the pixel is on col, pwm steady during a write, dark before programming, 1 after |
| row address | changes only while every row strobe is idle |
| monitor selection | rows 0 to 15 once each, one row at a time, only in test mode, after every row is programmed |
| selection to measure strobe | at least 45 us |
| reading at the measure strobe | within 1 % of the selected pixel's current |
| end | done rises after the last measure, with test low |
| outputs after reset | never unknown |

benches/sequencer_reset.sv asserts reset with the clock stopped, holds it
over four clock edges, releases it for four more, and counts every output
that is unknown (x or z) at either check. benches/sequencer.tcl runs both in
Icarus and exits non-zero when either fails to compile or run. The model
parameters of the bench are in benches/sequencer_parameters.txt: nominal bit
weights, with the worst copier, droop and monitor figures of the column's
sign-off table, each at its own corner.

The results of `signoff sim signoff/column.toml sequencer --corner tt` are
given in the following table (model, with the RTL of the sequencer).

| Run | failures | unknown_outputs |
|-----|----------|-----------------|
| this branch | 0 | 0 |
| a copy with tests/faults/early_measure.patch | 32 | 0 |

Under the planted fault every measure strobe comes 15 us after its
selection, which fails the 45 us rule and, before monl has settled, the
reading, for each of the 16 rows. tests/sequencer.test also shows 16
failures with a monitor gain 2 % high and 2 unknown outputs from a stand-in
sequencer that leaves two outputs out of reset.

## 8. Limits

The model leaves out the following, and its figures hold only where these
do not matter:

- row settling and the precharge, because every sample takes the settled
  copy (the settling row holds the 15 us row within 2 %);
- mismatch, because every pixel of a run copies with the same error;
- the copier error's dependence on the LED's forward voltage and on the
  row-strobe edge time;
- any droop other than linear at one rate, taken at one temperature;
- the monitor's settling as a function of code and of the line's state, as
  it always waits MONITOR_SETTLE_NS, and any dependence of the reading on
  vtest, which is only held to 2.5 to 3.5 V.

The agreement of the model with the transistors at code 32 has not been
measured, because the bench that fits the model from block runs at each
corner is not yet built. The model's parameters in the sequencer bench are
therefore typed from the sign-off table and not taken from a run at the
same corner.
