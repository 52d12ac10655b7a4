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
dummy and the specification's 1 pF column load, which the column does not
contain and the copier benches add on col, absorb their charge. A one-bit
latch in the pixel switches the LED for binary-coded PWM.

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
| dac_unit | xschem/dac_unit.sch | unit sink of 31.25 nA: five nfet_g5v0d10v5 of W 0.42 um, L 20 um in series, in strong inversion |
| current_dac | xschem/current_dac.sch | 6 binary-weighted bits of 1 to 32 unit sinks, cascoded in isolated p-wells, steered by 1.8 V logic, with 1.8 V pull-ups that stop a switched-off bit at once, and a replica half; drawn |
| bias | xschem/bias.sch | reference diode of 32 unit sinks fed from iref, ncasc held on four MIM capacitors of 22 um a side (two stacks of a cap_mim_m3_1 and a cap_mim_m3_2), ntail and vcas; drawn |
| precharge | xschem/precharge.sch | replica pixel, five-transistor OTA in unity gain, output switch to col |
| level_shifter | xschem/level_shifter.sch | cross-coupled shifter with 5 V output inverters |
| monitor_conveyor | xschem/monitor_conveyor.sch | regulated PMOS cascode in its own well, wide-swing cascoded mirror, power-down and park switch |

spice/column.spice joins the leaves into the column. The pixel, the DAC and
the bias are drawn (section 4), and every bench simulates their extracted
layouts, the pixel's at each of the sixteen sites. The precharge buffer,
the level shifters and the conveyor are simulated from their schematics.
spice/wire_loads.spice holds the estimated loads outside the drawn cells:
the run of the column lines from the column edge to row 0, and the lines
vcas and ntail across the drawn DAC.

## 2. Use

The project needs the SKY130 kit at $PDK_ROOT, ngspice, xschem, Magic,
KLayout, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts at
$FLOW_HOME, Tcl and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF
PASS is signed off.

The column at the typical corner (netlists, then the column bench and its
figures):

    make column

The pixel, the 2 by 4 pixel tile, the DAC and the bias, from their Magic
scripts into build/layout/, and PNG pictures of them, drawn by
layout/pictures.tcl into doc/images/:

    make layout
    make pictures

The DAC and the bias extracted through the sign-off's own extraction
(`signoff extract`), with the equal parallel devices of each sink level
merged into one device counted by m (layout/merge_devices.tcl), into
build/pex/, which every column bench simulates:

    make pex

The kit's rule capm.10 forbids a MIM capacitor to straddle n-well,
diffusion, tap, poly, local interconnect or metal 1, and neither the kit's
KLayout deck nor Magic's rules check it. The project checks it on the built
pixel, tile and bias with its own KLayout deck (layout/capm10.drc, run by
layout/capm10.tcl). A capacitor (capm or cap2m) straddles a layer when it
shares some but not all of its area with it, so a well that encloses it or a
metal 1 plate that covers it passes, and so does a shape that only touches
its edge. Each file's straddles are printed with their layer and place in um.
The check fails on any straddle, and also on a file that cannot be read or
holds no MIM capacitor, except a file given after --no-mim, which must hold
none (the DAC).

    make capm

The tests (the project's own tests, the capm.10 check of the drawn cells,
then `signoff run` whole on signoff/column.toml, signoff/pixel_tile.toml,
signoff/current_dac.toml and signoff/bias.toml, then the open items in
signoff/pending, with a failure reported only at the end):

    make test

.ci/run installs what the tests use and calls `make test`.

The bias and the DAC alone over 30 mismatch samples at tt (the DAC's
column-to-column spread at seven codes and its carries), and the DAC's
recovery after a code 63 row at every corner, both part of the column's
sign-off, can be run alone:

    signoff sim signoff/column.toml dac_codes --corner tt --samples 30
    signoff sim signoff/column.toml recovery --corner tt,ss,ff,sf,fs

The held current against a change of the pixel's own supply after
programming (0.1 V by default, another step with --at), and the copier
error with the pixel's supply 25 mV below, equal to and above the column
edge's while programming, both part of the column's sign-off:

    signoff sim signoff/column.toml supply --corner tt,ss,ff,sf,fs
    signoff sim signoff/column.toml supply --corner tt,ss,ff,sf,fs --at dv=0.025
    signoff sim signoff/column.toml offset --corner tt,ss,ff,sf,fs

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
with an empty HOME on 2026-12-24, with the drawn DAC and bias and the benches
of the pixel's own supply (SIGNOFF OPEN; signoff/pixel_tile.toml,
signoff/current_dac.toml and signoff/bias.toml ended SIGNOFF PASS in the
same run). 44 of its 47 spec items passed; the three missed are rows of the
project's own on the pixel's supply, listed on signoff/pending. Every row of
the specification was met. In the test-mode run driven by the sequencer's
logic every reading lay within 1 % of its pixel's current at every corner
(worst -0.369 %, sf). That run, the monitor bench, the tile's copier bench
and the supply bench use ngspice's Sparse solver: with KLU the test-mode run
at ff and sf (70 C) had not finished after 120 minutes in the CI run of
2026-12-23, because KLU's steps failed to converge while the monitor line
climbed from its park (design note "Column bench run time"). Three runs of
the whole CI script on 8 cores on 2026-12-24 took 43 min 53 s (2,633 s), 38 min
45 s (2,325 s, with two other ngspice runs beside it for its first ten
minutes) and 33 min 5 s (1,985 s), all over the plan's 30 minutes, with the
same sign-off tables. In the first, with eight runs side by side, the
test-mode run took 11.3 to 12.7 minutes a corner, the monitor bench 9.6 to
10.9 and the column bench 3.6 to 4.9. An earlier CI run without the two
supply benches, on a machine about three times slower, took 1 h 58 min
(7,097 s). The analog figures come from the extracted pixel
at all sixteen sites and the merged extractions of the drawn DAC and bias,
with the precharge buffer, the level shifters and the conveyor simulated
from their schematics, which is why signoff reports those rows as met on the
schematic. Every bench drives its row strobes with the datasheet's 10 ns
edges and 250 ns latch writes, and the copier bench writes another row's
latch at both edges of the write window in every slot. The rows marked own
are the project's. The model row compares the real-number model with the
same transistors, and the sequencer rows come from its RTL on the model
(Icarus) and from the OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| mean LED current at code 32 | 0.95 to 1.05 | 0.99599 | uA | tt | met |
| pixel states differing from the written bit-planes | at most 0 | 0 | pixels | every corner | met |
| test mode driven by the sequencer's logic (d_cosim) | at most 0 | 0 | pixels | every corner | met |
| spread, pooled relative variance at code 32 | at most 1 (stretch 0.25) | 0.00080 | %^2 | tt, mean of 10 samples | met |
| copier error, code 8 | -3 to 3 | 0.95 | % | ff | met |
| copier error, code 63 | -3 to 3 | 0.36 | % | ff | met |
| droop over 16.7 ms, code 32 | at most 5 (stretch 1) | 0.26 | % | ff, 70 C | met |
| code 8 settling in a 15 us row | -2 to 2 | 0.18 | % | ff | met |
| LED current change, vf 2.5 to 3.5 V | at most 2 | 0.040 | % | ss | met |
| monitor reading error, codes 8 to 63 | -1 to 1 | -0.37 | % | sf, 70 C | met |
| display-mode overhead current | at most 40 | 10.9 | uA | tt | met |
| precharge loop phase margin | at least 60 | 80.5 | deg | ff | met |
| conveyor loop phase margin | at least 60 | 88.9 | deg | ff | met |
| bias start-up, DAC at code 63 within 0.5 % | at most 100 | 55.7 | us | ss | met |
| model against transistors, code 32 | -2 to 2 | 0.051 | % | ff | met |
| sequencer bench failures on the model | at most 0 | 0 | | | met |
| sequencer outputs unknown after reset | at most 0 | 0 | | | met |
| route violations | at most 0 | 0 | | | met |
| setup slack, slow and fast Liberty corners, 5 % derate | at least 0 | 77.56, 79.02 | ns | | met |
| hold slack, slow and fast Liberty corners, 5 % derate | at least 0 | 0.820, 0.093 | ns | | met |
| copier error, code 1, after a code 63 row (own) | -3 to 3 | 1.93 | % | ff | met |
| monitor reading against the display current, codes 8 and 63 (own) | -1 to 1 | -0.68 | % | sf, 70 C | met |
| bias and DAC, 3 sigma band at code 1, 30 samples (own) | -3 to 3 | -1.78 to 1.34 | % | tt | met |
| the same at codes 2, 4, 8, 16 and 63 (own) | -3 to 3 | -1.01 to 1.10 at code 2 | % | tt | met |
| the same at code 32 (own) | -1 to 1 | -0.51 to 0.44 | % | tt | met |
| samples not monotonic at carries 1-2, 3-4, 7-8, 15-16, 31-32 (own) | at most 0 | 0 | of 30 | tt | met |
| code 1, 2, 4 and 8 in a 15 us row after a code 63 row (own) | -2 to 2 | 0.37 | % | ff, code 2 | met |
| LED current change for a 0.1 V change of the pixel's supply after programming, code 1 (own) | -1 to 1 | 1.67 | % | fs | missed |
| the same at code 8 (own) | -1 to 1 | -0.93 | % | ff | met |
| the same at code 32 (own) | -1 to 1 | -0.78 | % | fs | met |
| the same at code 63, 3.0 V LED (own) | -1 to 1 | -3.97 | % | ss | missed |
| the same at code 63, 3.5 V LED (own) | -1 to 1 | -4.15 | % | ss | missed |
| copier error, codes 1 and 8, pixel's supply 25 mV below the edge's (own) | -3 to 3 | -1.36 | % | sf, code 1 | met |

The column-to-column spread of the bias and DAC and their recovery, before
and after the DAC's redesign, are tabled in the datasheet (section 11) and
the design note "Column-to-column spread and DAC recovery". The held
current against the pixel's own supply and the copier error with the
pixel's supply offset are in the datasheet (section 12) and the design note
"Held current against the pixel's own supply". signoff/pending holds the
three missed supply rows (codes 1 and 63: the held gate follows the supply
by 99.2 to 99.3 %, and vcas comes from the column edge, so the source loses
Vsd with the pixel's supply; the redesign that refers the cascode's gate to
the pixel's supply is not built yet) and a tool row: the sign-off's
extraction writes the isolated-well junctions of the drawn DAC and bias as
capacitance only, and the combined library's junction cards stop every
transient run, so `make wells` stands in for their leakage (design note
"Isolated-well junctions of the DAC and bias cascodes"). The capm.10 check of the same CI run found no
straddle in the pixel (2 capacitors), the tile (16 capacitors) or the bias
(4 capacitors), and no capacitor in the DAC.

The drawn tile is signed off by `signoff run signoff/pixel_tile.toml` in the
same CI run (SIGNOFF PASS). Its results are given in the following table.
The copier row is judged on the extracted tile, programmed from two column
edges with the merged extractions of the drawn DAC and bias and the rest of
the edge from its schematics, which the configuration reads as bench
subcircuits.

| Item | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors in both, pixel and tile |
| LVS | match, pixel (15 devices) and tile (120 devices) |
| extraction | capacitance only |
| copier error at code 8, column 0 row 1, neighbours programmed at code 63, 10 ns strobe edges | 0.61 % (tt), 0.40 % (ss), 0.95 % (ff), limit -3 to 3 % |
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
slot"). The crossed corners outside CI are recorded in "Benches at the
crossed corners". The plots of the main curves, the 30-sample spread and the
noise estimate are in the datasheet (sections 5, 7, 8 and 10). The edge-time
and write-window sweeps, the crossed corners, the curves, the 30-sample
spread and the noise estimate were made before the DAC's redesign, with the
column edge from its earlier schematics, and were not made again on the
drawn DAC and bias.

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

The DAC (layout/current_dac.tcl) and the bias (layout/bias.tcl) are drawn
in the same 25 um column, so that columns abut across a display, and stack
below the pixels, the bias at the bottom and the DAC on it. The DAC is
538.78 um tall and the bias 226.34 um. Lines that pass between edge blocks
run on metal 2 at fixed x (layout/pixel_tracks.tcl and
layout/edge_tracks.tcl), and a block draws only its own nets there. From the bottom, the DAC holds its 24 cascodes, each in an
isolated p-well, in one deep n-well, then a band of steering logic and
pull-ups, one 6.44 um band a bit, and then the unit array: four rows of 32
unit stripes (replica, main, main, replica) under five poly sheets of
20 um, each bit's stripes set symmetric about the row's centre with bit 0
next to it, and a dummy on vss at each end. The bias holds its PMOS mirror,
the reference sinks, the four ncasc capacitors, the cascodes' p-wells in a
deep n-well and a row of 32 reference units and a spare, drawn by the DAC's
own array procedure (layout/sink_array.tcl). The floorplans are in the
design note "Layout of the DAC and the bias". The pictures below are drawn
to the scale bar at their foot.

![Current DAC, 25 um by 538.78 um](doc/images/current_dac.png)

![Bias, 25 um by 226.34 um](doc/images/bias.png)

## 5. Layout of the repository

| Folder | Contents |
|--------|----------|
| xschem/ | leaf schematics |
| layout/ | Magic scripts of the pixel, the pixel tile, the DAC and the bias, the pixel's and the edge's tracks (pixel_tracks.tcl, edge_tracks.tcl), the unit-sink array of the DAC and bias (sink_array.tcl), the parallel-device merge of the extraction (merge_devices.tcl), the pictures and the capm.10 check |
| spice/ | column, pixel tile and wire loads |
| model/ | real-number SystemVerilog model of the column, its runner and prediction testbench |
| rtl/ | test-mode sequencer |
| flow/ | OpenROAD flow script and constraints of the sequencer |
| benches/ | ngspice benches, bench models (LED, row driver, column edge), figures.tcl, edges.tcl, curves.tcl, the model bench (model.tcl) and the sequencer's Icarus benches |
| signoff/ | sign-off configurations of the column, the tile, the DAC and the bias, the locked limits and the open items |
| tests/ | own tests and their cases |
| crossings/ | configuration and script of the crossed-corner runs, outside CI |
| wells/ | script of the runs with the isolated-well junctions and its one-junction decks, outside CI |
| curves/ | configuration of the datasheet's curve, mismatch and noise runs, outside CI |
| doc/ | datasheet and its plots (plots.tcl), design review, design notes, the model and sequencer documents, the edge-time and crossing tables, layout pictures |
