# Model bench

## 1. Design

The model bench (benches/model.tcl) fits the real-number column model to
block runs at the corner being signed off, and then compares the model with
the transistors at code 32, a code from which no parameter is taken. It
writes its own ngspice decks on the sign-off's header and cell netlist, so
every block run simulates the extracted pixel and the schematic column edge.
The decks run one after another on one ngspice thread. The runs are listed
in the following table.

| Run     | Circuit                                           | What it gives                                                     |
|---------|---------------------------------------------------|-------------------------------------------------------------------|
| copier  | column edge, 1 pF load, one pixel, LED at 3.0 V   | copier error at codes 8 and 63, and the column voltage while programming |
| bits    | bias and DAC, col held at the copier run's mean column voltage | current of each bit alone                              |
| droop   | as copier, code 32 held with the LED on to 16.83 ms | change of the held LED current per ms                           |
| monitor | column edge in test mode, two programmed pixels and fourteen idle ones on monl | mon against the pixel's supply current at codes 8 and 63 |
| code32  | as copier, one slot at code 32                    | LED current at code 32, the transistor side of the comparison     |

The copier error is the LED current 5.5 us after the row, averaged over 1 us,
against the DAC current averaged over the 1 us before the gate is sampled,
as in the copier bench but at the nominal forward voltage alone. The monitor
is read 42.5 us after the first selection (code 8, monl charging from 0 V)
and 20 us after the second (code 63). The parameter file, the decks, their
logs and the run times (model.log) stay in the run's folder.

## 2. Results

The figures below come from `signoff sim signoff/column.toml model --corner
CORNER`, on the extracted pixel and the schematic column edge. The model's
prediction is model_iled_code32_ua, and the transistors' is iled_code32_ua.

| Corner | Copier error, code 8 (%) | Copier error, code 63 (%) | Droop (%/ms) | Monitor gain | Transistors (uA) | Model (uA) | error_code32_pct | Run time |
|--------|--------|---------|----------|---------|--------|--------|---------|-----------|
| tt     | 0.2662 | 0.0574  | -0.00575 | 0.99933 | 1.0012 | 1.0017 | 0.048   | 2 min 3 s |
| ss     | 0.0898 | -0.0534 | -0.00546 | 0.99946 | 1.0004 | 1.0003 | -0.0086 | 2 min 1 s |
| ff     | 0.5338 | 0.1652  | -0.01429 | 0.99915 | 1.0023 | 1.0032 | 0.091   | 1 min 50 s |
| sf     | 0.1312 | -0.0551 | -0.01265 | 0.99909 | 1.0006 | 1.0005 | -0.0082 | 1 min 59 s |
| fs     | 0.4187 | 0.1601  | -0.00586 | 0.99949 | 1.0020 | 1.0028 | 0.080   | 1 min 50 s |

## 3. Planted fault

Under tests/faults/matched_dummy.patch the dummy is as wide as the gate
switch in the schematic and the layout, and LVS still matches. At tt the
model's copier error at code 8 moves from 0.27 % to 7.11 % and at code 63
from 0.06 % to 1.75 %. The model still agrees with the transistors
(-0.06 %), because both see the same pixel. The fault is caught by the copier
bench (row copier_code8 reads 7.24 % at tt against its limit of 3 %), which
is the row that its entry names.
