# biolux-column

biolux-column is the pixel-drive column IP for a GaN micro-LED microdisplay
backplane on SKY130 (sky130A). One column holds sixteen current-programmed
pixels and the circuits at the column's edge: a 6-bit current DAC, a
precharge buffer, three 1.8 V to 5 V level shifters and a test-mode monitor
conveyor. Every LED current is held to 3 % (3 sigma) across the column with no
per-pixel trim.

Each pixel is a current copier. While its row is programmed, its 5 V PMOS
source is diode-connected through the column line, sinks the DAC's current,
and stores the resulting gate voltage on two stacked MIM capacitors (429 fF
drawn) under a vdd plate on metal 5, so that the bonded LED array never sees
the held gate. The source's
own threshold and mobility therefore cancel. A PMOS cascode under the source
keeps its drain voltage the same while programming and while driving the LED,
and both calibration switches land on the column line, where a half-size
dummy and 1 pF absorb their charge. A one-bit latch in the pixel switches the
LED for binary-coded PWM.

## 1. Block diagram

```
            vdd (5 V)                          vddl (1.8 V)
              |                                     |
 iref -----> [bias] -- nbias, ncasc, ntail, vcas ---+
                |                                   |
 code[5:0] --> [current_dac] --- col ---+-- pixel 0 ---- led0
                  | rep                 |   ...
                  v                     +-- pixel 15 --- led15
 pre ---> [level_shifter] --> [precharge] --> col
 pwm ---> [level_shifter] --> data, data_b (latch writes)
 test --> [level_shifter] --> [monitor_conveyor] <-- monl (monitor switches)
                                   |
                                   +--> mon (copy of the selected pixel's current)
```

| Leaf | Source | Contents |
|------|--------|----------|
| pixel | xschem/pixel.sch | source W 1 L 4, cascode, gate switch with half-size dummy, column switch, stacked 242 fF and 187 fF storage capacitors, LED-enable and monitor switches, 5 V latch, LED pad on metal 5 |
| current_dac | xschem/current_dac.sch | 6 binary-weighted cascoded NMOS bits of 31.25 nA, steered by 1.8 V logic, and a replica half |
| bias | xschem/bias.sch | cascoded iref diode, ncasc, ntail and vcas (a PMOS diode on vdd) |
| precharge | xschem/precharge.sch | replica pixel, five-transistor OTA in unity gain, output switch to col |
| level_shifter | xschem/level_shifter.sch | cross-coupled shifter with 5 V output inverters |
| monitor_conveyor | xschem/monitor_conveyor.sch | regulated PMOS cascode in its own well, wide-swing cascoded mirror, power-down and park switch |

spice/column.spice joins the leaves into the column. The pixel is drawn
(section 4), and every bench simulates its extracted layout at each pixel
site, so spice/wire_loads.spice holds only the estimated run of the column
lines from the column edge to row 0.

## 2. Use

The project needs the SKY130 kit at $PDK_ROOT, ngspice, xschem, Magic,
KLayout, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts at
$FLOW_HOME, Tcl and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF
PASS is signed off.

The column at the typical corner (netlists, then the column bench and its
figures):

    make column

The pixel and the 2 by 4 pixel tile, from their Magic scripts into
build/layout/, and PNG pictures of both, drawn by layout/pictures.tcl into
doc/images/:

    make layout
    make pictures

The kit's rule capm.10 forbids a MIM capacitor to straddle n-well,
diffusion, tap, poly, local interconnect or metal 1, and neither the kit's
KLayout deck nor Magic's rules check it. The project checks it on the built
pixel and tile with its own KLayout deck (layout/capm10.drc, run by
layout/capm10.tcl). A capacitor (capm or cap2m) straddles a layer when it
shares some but not all of its area with it, so a well that encloses it or a
metal 1 plate that covers it passes, and so does a shape that only touches
its edge. Each file's straddles are printed with their layer and place in um.
The check fails on any straddle, and also on a file that cannot be read or
holds no MIM capacitor.

    make capm

The tests (the project's own tests, the capm.10 check of the pixel and
tile, then `signoff run signoff/column.toml` and `signoff run
signoff/pixel_tile.toml` whole, then the open items in signoff/pending, with
a capm.10 failure reported only at the end):

    make test

.ci/run installs what the tests use and calls `make test`.

The copier error against row-strobe edge time (1, 5, 10, 20 and 50 ns at
every corner, JOBS runs at a time with 3 by default, outside CI), written to
doc/edges.md:

    make edges

The settling at any code after a row at the same code (a 15 us row
against a 150 us row, outside CI), for example at code 1:

    signoff sim curves/column_curves.toml settling_code --corner tt,ss,ff,sf,fs --at code=1

The copier error with another row's latch written at points across a row
slot (codes 1 and 8 at every corner, outside CI), and the write window that
follows from it, written to doc/write_window.md:

    make window

The benches at the crossed corners (process, supply, temperature and
passives taken to opposite ends, outside CI), written to doc/crossings.md:

    make crossings

The copier, monitor, settling and start-up benches at every corner with and
without the isolated-well junctions of the DAC and bias on the kit's ngspice
cards (outside CI, three runs at a time, recorded in the design note
"Isolated-well junctions of the DAC and bias cascodes"):

    make wells

The datasheet's curves, its 30-sample mismatch run at tt and its
programming-noise estimate from .noise (outside CI, tables in build/curves/),
and the plots drawn from them into doc/images/ with gnuplot:

    make curves
    make mismatch
    make noise
    make plots

The real-number model's prediction at code 32 and its DAC linearity, from a
parameter file of block figures (document "Real-number model of the
column"):

    tclsh model/run_model.tcl PARAMETER_FILE

The test-mode sequencer's self-checking bench on the model, with its reset
test:

    signoff sim signoff/column.toml sequencer --corner tt

The test-mode sequencer (rtl/test_sequencer.sv, described in
doc/sequencer.md) is compiled with its bench's row decode for ngspice's
d_cosim by `make logic`, and is taken through the stock OpenROAD flow on
sky130hd into build/flow by

    tclsh flow/run.tcl

which needs FLOW_HOME and prints the routing and slack figures.

No row is programmed before the power-up time of 100 us after the supply
ramp, and every transient bench starts its first row slot at 110 us.

## 3. Results

The following table is the sign-off table (spec/table.md) of the run
`signoff run signoff/column.toml` that `bash .ci/run` made in a fresh clone
with an empty HOME on 2026-12-23 (SIGNOFF PASS, 24 of 24 spec items passed,
the three planted faults caught, 23 min 28 s for the whole CI script on
8 cores). The analog figures come from the extracted pixel at all sixteen
sites, with the column edge (bias, DAC, precharge buffer, level shifters and
conveyor) simulated from its schematics, which is why signoff reports those
rows as met on the schematic. Every bench drives its row strobes with the
datasheet's 10 ns edges and 250 ns latch writes, and the copier bench writes
another row's latch at both edges of the write window in every slot. The
last two rows are the project's own. The model row compares the real-number
model with the same transistors, and the sequencer rows come from its RTL on
the model (Icarus) and from the OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| mean LED current at code 32 | 0.95 to 1.05 | 0.99268 | uA | tt | met |
| pixel states differing from the written bit-planes | at most 0 | 0 | pixels | every corner | met |
| test mode driven by the sequencer's logic (d_cosim) | at most 0 | 0 | pixels | every corner | met |
| spread, pooled relative variance at code 32 | at most 1 (stretch 0.25) | 0.0020 | %^2 | tt, mean of 10 samples | met |
| copier error, code 8 | -3 to 3 | 0.85 | % | ff | met |
| copier error, code 63 | -3 to 3 | 0.37 | % | ff | met |
| droop over 16.7 ms, code 32 | at most 5 (stretch 1) | 0.21 | % | ff, 70 C | met |
| code 8 settling in a 15 us row | -2 to 2 | 0.37 | % | ff | met |
| LED current change, vf 2.5 to 3.5 V | at most 2 | 0.042 | % | ss | met |
| monitor reading error, codes 8 to 63 | -1 to 1 | -0.37 | % | sf, 70 C | met |
| display-mode overhead current | at most 40 | 11.1 | uA | tt | met |
| precharge loop phase margin | at least 60 | 77.7 | deg | ff | met |
| conveyor loop phase margin | at least 60 | 88.9 | deg | ff | met |
| bias start-up, DAC at code 63 within 0.5 % | at most 100 | 44.6 | us | fs | met |
| model against transistors, code 32 | -2 to 2 | 0.060 | % | fs | met |
| sequencer bench failures on the model | at most 0 | 0 | | | met |
| sequencer outputs unknown after reset | at most 0 | 0 | | | met |
| route violations | at most 0 | 0 | | | met |
| setup slack, slow and fast Liberty corners, 5 % derate | at least 0 | 77.56, 79.02 | ns | | met |
| hold slack, slow and fast Liberty corners, 5 % derate | at least 0 | 0.820, 0.093 | ns | | met |
| copier error, code 1, after a code 63 row (own) | -3 to 3 | 2.60 | % | ff | met |
| monitor reading against the display current, codes 8 and 63 (own) | -1 to 1 | -0.68 | % | sf, 70 C | met |

In the test-mode run every reading lies within 1 % of its pixel's own
current at every corner, the worst being -0.37 % (sf). The one item left in
signoff/pending is a tool row: the isolated-well junctions of the DAC and
bias stay out of the schematics because the combined library's junction
cards stop every transient run, and `make wells` stands in for them (design
note "Isolated-well junctions of the DAC and bias cascodes"). The capm.10
check of the same CI run found no straddle in the pixel (2 capacitors) or
the tile (16 capacitors).

The drawn tile is signed off by `signoff run signoff/pixel_tile.toml` in the
same CI run (SIGNOFF PASS). Its results are given in the following table.
The copier row is judged on the extracted tile, programmed by the column
edge's schematics, which the configuration reads as bench subcircuits.

| Item | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors in both, pixel and tile |
| LVS | match, pixel (15 devices) and tile (120 devices) |
| extraction | capacitance only |
| copier error at code 8, column 0 row 1, neighbours programmed at code 63, 10 ns strobe edges | 0.56 % (tt), 0.37 % (ss), 0.88 % (ff), limit -3 to 3 % |
| planted layout fault (dummy drawn full size) | caught by LVS |

The planted faults of the column are the precharge compensation capacitor
drawn 3 by 3 um (caught by the precharge loop row), the pixel's dummy drawn
at the gate switch's full width in layout and schematic (the model's copier
parameter moves and the copier row at code 8 catches it) and a measure
strobe raised 15 us after selection instead of 45 us (caught by the
sequencer bench).

No row is programmed before the power-up time of 100 us after the supply
ramp, and the row drivers must give the pixel edges of at most 10 ns
(document "Copier error against row-strobe edge time", extracted pixel).
Latch writes of other rows may fall in a row slot until 5.26 us and from
13.575 us, 18 writes of 250 ns a slot (document "Write window of a row
slot"). The crossed corners
outside CI are recorded in "Benches at the crossed corners". The plots of
the main curves, the 30-sample spread and the noise estimate are in the
datasheet (sections 5, 7, 8 and 10).

## 4. Layout

The pixel is drawn at a pitch of 25 um by 25 um by layout/pixel.tcl with
Magic's device generators. Column lines run on metal 2 and row lines on
metal 3 from edge to edge, so that pixels abut. The copier block lies in the
upper left quarter, the stacked storage capacitor in the upper right over
nothing but the column lines (capm.10), the latch in the lower right and the
LED pad (metal 5, 8.4 um by 8.4 um) in the lower left. A vdd plate on
metal 5 covers the upper half from edge to edge and joins its neighbours'
into a vdd strap along each row. The floorplan, tracks and couplings are in
the design notes "Pixel layout" and "Pixel under the bonded LED array". The
pictures below were made by layout/pictures.tcl (`make pictures`) from the
GDS that `make layout` builds.

![Pixel](doc/images/pixel.png)

![Pixel tile, two columns of four rows](doc/images/pixel_tile.png)

## 5. Layout of the repository

| Folder | Contents |
|--------|----------|
| xschem/ | leaf schematics |
| layout/ | Magic scripts of the pixel and the pixel tile, their pictures and the capm.10 check |
| spice/ | column, pixel tile and wire loads |
| model/ | real-number SystemVerilog model of the column, its runner and prediction testbench |
| rtl/ | test-mode sequencer |
| flow/ | OpenROAD flow script and constraints of the sequencer |
| benches/ | ngspice benches, bench models (LED, row driver, column edge), figures.tcl, edges.tcl, curves.tcl, the model bench (model.tcl) and the sequencer's Icarus benches |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | own tests and their cases |
| crossings/ | configuration and script of the crossed-corner runs, outside CI |
| wells/ | script of the runs with the isolated-well junctions and its one-junction decks, outside CI |
| curves/ | configuration of the datasheet's curve, mismatch and noise runs, outside CI |
| doc/ | datasheet and its plots (plots.tcl), design review, design notes, the model and sequencer documents, the edge-time and crossing tables, layout pictures |
