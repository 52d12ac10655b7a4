.. ---------------------------------------------------------------------------
.. datasheet.rst    datasheet of the pixel-drive column
.. ---------------------------------------------------------------------------

biolux-column datasheet
=======================

Every figure below comes from the CI run of 2026-12-24 (`bash .ci/run` in a
fresh clone with an empty HOME, with the drawn DAC and bias and the benches
of the pixel's own supply), unless a table or plot names another run. In
that run every row of the specification in `signoff run signoff/column.toml`
was met, and three rows of the project's own on the pixel's supply were
missed (SIGNOFF OPEN, section 12; signoff/pixel_tile.toml,
signoff/current_dac.toml and signoff/bias.toml ended SIGNOFF PASS in the same
run). Its analog
figures come from the extracted pixel at every site and the merged
extractions of the drawn DAC and bias, with the precharge buffer, the level
shifters and the conveyor from their schematics, which is why signoff
reports those rows as met on the schematic. The copier, forward-voltage,
held-frame, monitor and linearity plots and the programming-noise estimate
come from runs outside CI made on 2026-12-23 before the DAC's redesign, with
the column edge from its earlier schematics, by `make curves-copier
curves-vf curves-held curves-monitor curves-linearity noise`, drawn by `make
plots`, and were not made again on the new DAC. The 30-sample mismatch run
of the column comes from the run of 2026-12-22 on the previous drawing of
the pixel (242 fF) and the earlier DAC. Each table and plot says whether its
figures come from the extracted layout, the schematic or the real-number
model.

1. Description
--------------

biolux-column is one column of sixteen current-programmed pixels for a GaN
micro-LED microdisplay on SKY130, with its column circuits: a 6-bit current
DAC, a precharge buffer, three 1.8 V to 5 V level shifters and a test-mode
monitor conveyor. Each pixel copies the DAC's current into its own cascoded
5 V PMOS source and holds the gate voltage on 429 fF of stacked MIM
capacitors under a vdd plate, so the source's threshold and mobility
mismatch cancel and no per-pixel trim is needed. A one-bit latch in the pixel switches the LED for binary-coded PWM.

Features:

- LED current 31.25 nA to 1.97 uA in 64 steps, set by the DAC code
- spread over the column at code 32 of 0.085 % (3 sigma, 10 mismatch
  samples), untrimmed, and programming noise of 0.057 % rms at code 32
- column to column, the bias and DAC within 1.8 % (3 sigma) at code 1 and
  0.51 % at code 32, every sample monotonic at the major carries
- a low code after a full-scale row within 0.37 % in a 15 us row
- copier error within 1 % at codes 8 and 63 over the five corners, with
  10 ns row-strobe edges, latch writes of other rows in the slot and the
  specification's 1 pF on col; without it the copier error at code 8
  exceeds 1 %
- 18 latch writes of other rows in each 15 us row slot
- droop under 0.3 % over a 16.7 ms frame at 70 C
- 15 us row slot, 100 us power-up time
- test mode that copies each pixel's current to a monitor pin for wafer test
- 25 um by 25 um pixel with an 8.4 um by 8.4 um LED pad on metal 5, its
  held gate shielded from the bonded LED array
- DAC and bias drawn at the 25 um column pitch, 538.78 um and 226.34 um
  tall

2. Block diagram
----------------

The column is shown below. The row drivers at the array edge are not part
of the IP.

::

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

3. Pins
-------

The pins of the column are listed in the following table. Bus bits are
separate SPICE ports.

============== ========= ====== ==================================================
Pin            Direction Domain Function
============== ========= ====== ==================================================
vdd            supply    5 V    pixel, DAC, column line and latch supply
vddl           supply    1.8 V  logic supply
vss            ground           ground and substrate
iref           input     analog bias reference, 1.00 uA into the column
code0 to code5 input     1.8 V  DAC code
pre            input     1.8 V  precharge enable
pwm            input     1.8 V  PWM bit of the row being written
test           input     1.8 V  test mode
vtest          input     analog voltage at which the conveyor holds monl
mon            output    analog monitor current, sunk from the tester
prog_gate_b[r] input     5 V    gate switch of row r, active low
prog_dummy[r]  input     5 V    dummy of row r, delayed complement of prog_gate_b[r]
prog_col_b[r]  input     5 V    column switch of row r, active low
write[r]       input     5 V    latch write of row r, active high
mon_sel_b[r]   input     5 V    monitor switch of row r, active low
led[r]         output    5 V    LED anode of row r
============== ========= ====== ==================================================

4. Operating conditions
-----------------------

The column is specified over the conditions in the following table. The
sign-off corners combine them as tt (5.0 V, 1.8 V, 27 C), ss (4.75 V,
1.71 V, 0 C, high resistors and capacitors), ff (5.25 V, 1.89 V, 70 C, low
resistors and capacitors), sf (4.75 V, 1.89 V, 70 C) and fs (5.25 V, 1.71 V,
0 C).

=========================== ====== ======= ====== ====
Parameter                   Min    Typ     Max    Unit
=========================== ====== ======= ====== ====
vdd                         4.75   5.0     5.25   V
vddl                        1.71   1.8     1.89   V
temperature                 0      27      70     C
iref                               1.00           uA
LED forward voltage at 1 uA 2.5    3.0     3.5    V
column load on col, added          1              pF
vtest                       2.5    3.0     3.5    V
mon voltage                 1.5    2.5     3.5    V
=========================== ====== ======= ====== ====

The column load is the specification's 1 pF on col. The column does not
contain it: col is internal to the subcircuit column and carries only the
6 fF of its wiring. Every bench that lets col move, except the column
bench, adds the 1 pF on col, so every copier, settling and write-window
figure of this datasheet is taken with it in place. The column bench,
which gives the spread at code 32, the PWM check and the overhead, runs
the subcircuit column as it is, without it.

5. Electrical characteristics
-----------------------------

The characteristics over the five corners are given in the following table,
from the CI run's spec/values.csv. The analog figures come from the
extracted pixel at every site and the extracted DAC and bias, with the rest
of the column edge simulated from its schematics. Typical is the tt corner, and for the monitor the worst of its
nine points at tt. Droop and the monitor are taken at 70 C at every corner.

====================================================== ======== ======== ======== ====== =============
Parameter                                              Min      Typ      Max      Unit   Limit
====================================================== ======== ======== ======== ====== =============
mean LED current, code 32                                       0.99599           uA     0.95 to 1.05
spread, pooled relative variance, code 32, 10 samples           0.00080           %^2    at most 1
copier error, code 8                                   0.411    0.627    0.954    %      -3 to 3
copier error, code 63                                  0.179    0.266    0.361    %      -3 to 3
copier error, code 1, after a code 63 row (own row)    0.934    1.288    1.934    %      -3 to 3
droop over 16.7 ms, code 32, 70 C                      0.150    0.172    0.261    %      at most 5
code 8 settling error in a 15 us row                   0.144    0.158    0.179    %      -2 to 2
LED current change, vf 2.5 to 3.5 V, code 32 (ss)                        0.040    %      at most 2
monitor reading error, codes 8 to 63, 70 C             -0.369   -0.075   0.010    %      -1 to 1
monitor reading against display current (own row)      -0.684   -0.371   -0.295   %      -1 to 1
display-mode overhead current                                   10.9              uA     at most 40
precharge loop phase margin                            80.5     81.2     82.0     deg    at least 60
conveyor loop phase margin                             88.9     89.0     89.2     deg    at least 60
start-up time, DAC at code 63 within 0.5 %             46.6     51.4     55.7     us     at most 100
PWM states differing from the written bit-planes       0        0        0        pixels at most 0
DAC spread at code 1, 3 sigma band, 30 samples (own)   -1.78             1.34     %      -3 to 3
DAC spread at code 32, 3 sigma band, 30 samples (own)  -0.51             0.44     %      -1 to 1
code 1 after a code 63 row, 15 us row (own)            0.317    0.317    0.364    %      -2 to 2
====================================================== ======== ======== ======== ====== =============

Every bench drives the row strobes with the datasheet's 10 ns edges and 250
ns latch writes (section 6). The copier bench programs codes 8, 63 and 1 in
turn, and in every slot writes another row's latch once at the end of the
first part of the write window and once at the start of the second, with
data and data_b swinging the full supply, so the copier rows include both
writes. Its code 1 slot follows the code 63 slot, so it also carries what is
left of the DAC's recovery after a step down, at most 0.37 % (section 11).
The spread of 0.00080 %^2 is a 3 sigma spread of 0.085 % of the LED current.
The tile of 2 by 4 extracted pixels, programmed by the extracted DAC and
bias, gives a copier error at code 8 of 0.61 % (tt), 0.40 % (ss) and 0.95 %
(ff) for a pixel programmed between two neighbours at code 63 (`signoff run
signoff/pixel_tile.toml`). The rows marked own are the project's, and the
DAC's spread rows give the mean less and plus 3 sigma as the least and
greatest.

The spread over 30 mismatch samples and the programming noise, from runs
outside CI (section 10), are given in the following table, at tt. The
programming noise comes from this pixel with the earlier DAC. The mismatch
run was not made again on it and comes from the previous drawing of the
pixel (242 fF) and the earlier DAC, whose spread in its CI run's 10 samples
was 0.0020 %^2, against 0.00080 %^2 in this CI run. The noise is an
estimate from .noise.

=================================================== ======== ====== ================
Parameter                                           Typ      Unit   Run
=================================================== ======== ====== ================
spread at code 32, pooled 3 sigma of 30 samples     0.14     %      `make mismatch`
programming noise, code 8                           0.092    % rms  `make noise`
programming noise, code 32                          0.057    % rms  `make noise`
programming noise, code 63                          0.044    % rms  `make noise`
=================================================== ======== ====== ================

The copier error against the DAC code is plotted below at the five corners,
with the LED at vf = 3.0 V (extracted pixel, `make curves-copier`, eleven
codes from 2 to 63 at each corner). The error falls as the code rises,
because the residual channel charge moves the held gate by a fixed voltage,
which costs gm/I of the current, and gm/I falls as the current rises. The
copier row takes the worst of three forward voltages (2.5, 3.0 and 3.5 V) in
a bench that programs codes 8, 63 and 1 in turn with another row written at
both edges of the write window, and its figures are 0.11 to 0.16 % larger
than the curve's at codes 8 and 63. Both use the datasheet's 10 ns strobe
edges.

.. image:: images/copier_error.png

The LED current at code 32 against the LED's forward voltage is plotted
below as the change from its value at 2.5 V (extracted pixel,
`make curves-vf`, one pixel programmed once and the forward voltage raised
in steps of 0.1 V). The current falls almost linearly, by 0.042 % at ss and
at most 0.044 % (sf) at any corner between 2.5 and 3.5 V.

.. image:: images/led_vf.png

The current of a pixel held at code 32 over one frame at 70 C is plotted
below, from the waveform that the droop bench writes for the pixel that
drives its LED throughout (extracted pixel, `make curves-held`, 10 us
averages every 0.1 ms). It falls almost linearly, by 0.088 % (ss) to
0.135 % (ff) by the end of the frame. The droop row's figures are larger,
because they also take the pixel whose LED is off while it holds. The short
excursion near 0.2 ms coincides with the latch writes of the bench's second
pixel at 0.21 and 0.24 ms.

.. image:: images/held_frame.png

The runs behind the plots and the figures outside CI are listed in the
following table, with their run times at the job count given, on this
machine while other runs shared it (one ngspice thread a run). The runs of
2026-12-23 were made in one `make` call and not timed one by one.

================ ===================================================== ==== ===========
Target           Runs                                                  Jobs Time
================ ===================================================== ==== ===========
curves-copier    copier error at 11 codes, five corners (55 runs)      8    not timed
curves-vf        LED current at 11 forward voltages, five corners      8    not timed
curves-held      droop bench, five corners                             8    not timed
curves-monitor   monitor bench, five corners (16 pixels a run)         5    not timed
curves-linearity model bench, five corners, then the model's linearity 5    not timed
mismatch         column bench at tt, 30 samples (2026-12-22)           6    17 min 5 s 
noise            noise bench at 5 codes, five corners (25 runs)        8    not timed
================ ===================================================== ==== ===========

6. Timing requirements
----------------------

The row drivers and the system must meet the requirements in the following
table. The row slot follows the sequence below it.

================================================ ============ ====
Requirement                                      Value        Unit
================================================ ============ ====
power-up time, supply ramp end to first row      100          us
row slot                                         15           us
row-strobe edge time at the pixel                at most 10   ns
prog_dummy falling after prog_gate_b reaches vdd at least 4   ns
latch write pulse                                250          ns
pwm settled before a write pulse starts          at least 50  ns
writes of other rows, first part of the slot     end by 5.26  us
writes of other rows, second part of the slot    from 13.575  us
select-to-measure wait in test mode              45           us
================================================ ============ ====

Each row slot contains a dark write (0 to 0.3 us), the calibration switches
on from 0.5 us, precharge until 3 us, DAC-only settling until 13.5 us, the
gate sampled at 13.5 us, the pixel released and the precharge buffer back
on col at 14 us, and the first PWM bit written from 14.0 to 14.3 us.

Latch writes of other rows (bit-planes) may fall inside a row slot from its
start until 5.26 us and from 13.575 us to its end, beside the row's own two
writes. With a write every 310 ns (50 ns for pwm and data to settle, then
the 250 ns pulse and its edge), 15 writes fit in the first part and 3 in
the second, 18 a slot. The window was derived at code 1, where a write's
kick costs most and decays slowest, from the sweep in the document "Write
window of a row slot" (`make window`, extracted pixel, every corner): a
single write anywhere in it adds at most 0.24 % to the copier error at
code 1 and 0.14 % at code 8. That sweep allows writes up to 8.26 us at the
same 0.3 % budget, but no point was swept between 8 and 11 us, where a
write at 11 us adds up to 0.51 %, so the datasheet keeps the next swept
point below it. The copier bench writes another row at both edges of the
window at every corner, so the copier rows include them.

The edge requirement comes from the sweep of the copier error against edge
time ("Copier error against row-strobe edge time", extracted pixel, 250 ns
writes and writes of another row at both edges of the window). Codes 8 and
63 hold at every corner up to 50 ns (1.23 % at code 8, ff, at 50 ns), and
code 1 up to 20 ns (2.92 % at ff), against 2.60 % at ff at 10 ns. The
power-up time covers the worst start-up of 44.6 us (fs, 1 us supply ramp).

7. Test mode
------------

With test high the conveyor holds monl at vtest and mirrors the current that
flows into monl onto mon. Each row is programmed as in display mode with its
latch set to 1, and then one row at a time pulls mon_sel_b low. monl
charges from its parked 0 V in up to 25 us at code 8, so a reading must wait
45 us after the selection. The test-mode sequencer (document "Test-mode
sequencer") runs this sequence from a 10 MHz clock. Its flow on sky130hd
leaves no route violation, with setup slack of 77.6 ns (slow) and 79.0 ns
(fast) and hold slack of 0.82 ns (slow) and 0.09 ns (fast) at a 5 % derate.

In the transistor run driven by the sequencer's logic (bench testmode),
every one of the sixteen readings lies within 1 % of its pixel's own current
at every corner. The worst reading errors of the CI run are given in the
following table, from the extracted pixel at every site and the extracted
DAC and bias.

====== ================== ===============
Corner Pixels outside 1 % Worst error (%)
====== ================== ===============
tt     0                  -0.061
ss     0                  -0.048
ff     0                  -0.176
sf     0                  -0.369
fs     0                  -0.045
====== ================== ===============

These figures carry no mismatch of the conveyor.

The sequencer drops mon_sel one clock cycle after the end of the measure
strobe, so the charge taken when the monitor switch opens stays outside
the strobe. A tester must do the same. The monitor bench, which selects
each point from its own row drivers, reads within 0.37 % of the selected
pixel's current at every corner.

A reading is worth what it says about the current that the pixel drives in
display mode. The monitor bench therefore also measures row 0's supply
current at codes 8 and 63 just before each selection, with the pixel
unselected and its output held at vtest by a bench probe, and compares the
reading with it (the project's row monitor_display). The worst difference
at each corner is given in the following table (70 C, extracted pixel, DAC
and bias).

====== ===========================================
Corner Reading against display current, worst (%)
====== ===========================================
tt     -0.371
ss     -0.295
ff     -0.532
sf     -0.684
fs     -0.304
====== ===========================================

The worst point at every corner is the first, at code 8, whose monl starts
from its parked 0 V when test rises with the selection. At the other points
the reading lies within 0.29 % of the display current. Selecting a pixel
moves its held gate through the coupling from mon_sel_b, now 0.017 fF
(design note "Monitor reading against the display current").

The monitor bench's reading error against the selected pixel's code is
plotted below at the five corners and 70 C (extracted pixel,
`make curves-monitor`). Lines join the points at vtest = 3.0 V, and the
points at 2.5 V and 3.5 V are drawn alone.

.. image:: images/monitor_error.png

8. Model
--------

The real-number SystemVerilog model (document "Real-number model of the
column") takes its parameters from block runs at the corner being signed
off. Its prediction of the LED current at code 32 and its DAC linearity over
the 64 codes are given in the following table, from the model bench of the
CI run.

====== ================= =================== ============= ========= =========
Corner Transistors (uA)  Model agreement (%) Limit (%)     INL (LSB) DNL (LSB)
====== ================= =================== ============= ========= =========
tt     1.00192           0.005               -2 to 2       0.002     -0.004
ss     1.00045           -0.039              -2 to 2       0.005     -0.009
ff     1.00325           0.051               -2 to 2       0.001     -0.001
sf     1.00147           -0.034              -2 to 2       0.001     -0.001
fs     1.00173           0.048               -2 to 2       0.006     -0.011
====== ================= =================== ============= ========= =========

The model's DAC INL and DNL over the 64 codes of the earlier DAC are
plotted below at the five corners, from the bit weights that the model
bench measured at each corner (`make curves-linearity`, made before the
DAC's redesign and not again on the new DAC, whose table above gives at
most 0.006 LSB of INL and 0.011 LSB of DNL). On the earlier DAC the
largest INL and DNL magnitudes were within 0.17 LSB and 0.27 LSB (fs), and
the largest DNL step was at code 32, where bit 5 takes over from bits 0
to 4.

.. image:: images/dac_linearity.png

9. Layout
---------

The pixel is drawn at 25 um by 25 um (625 um^2) with the kit's 5 V devices.
Column lines run on metal 2 and row lines on metal 3 from edge to edge. The
copier block lies in the upper left quarter, the storage capacitor in the
upper right, the latch in the lower right and the LED pad in the lower left.
The storage capacitor is a cap_mim_m3_1 of 11 um by 11 um (242 fF drawn)
with a cap_mim_m3_2 of 8.8 um by 10.6 um (187 fF) stacked on it, 429 fF in
all between the held gate and vdd. Only the column lines on metal 2 pass
under it, so it straddles no n-well, diffusion, tap, poly, local
interconnect or metal 1 (capm.10, checked by `make capm`). A vdd plate on
metal 5, the upper capacitor's top plate, covers the upper half of the cell
(y = 12.2 um to 24.9 um) from edge to edge and joins its neighbours' into a
vdd strap along each row of pixels.

The LED pad and the pixel's other bonding figures are given in the
following table, in um from the pixel's lower left corner.

=========================================== ==================== ====
Item                                        Value                Unit
=========================================== ==================== ====
LED pad, metal 5                            x 1.8 to 10.2,       um
                                            y 1.6 to 10.0
pad size                                    8.4 by 8.4           um
pad to the vdd plate above it               2.2                  um
pad to the vdd plate of the pixel below     1.7                  um
coupling from led to the held gate          0.002                fF
=========================================== ==================== ====

The couplings onto the held gate from every switching net are given in the
design note "Pixel under the bonded LED array" (extracted pixel). The 2 by 4
tile measures 50 um by 101.85 um with its supply straps. Pixel and tile have
no DRC error in the kit's KLayout deck or in Magic's full rules, match their
schematics in LVS, and pass the capm.10 check.

.. image:: images/pixel.png

The DAC and the bias are drawn in the same 25 um column, so that the
columns of a display abut, and stack below the pixels, the bias at the
bottom and the DAC on it. Lines that pass between the edge blocks run on
metal 2 at fixed x. Their sizes are given in the following table.

=========== ===== ====== ==== ==================================================
Block       Width Height Unit Pins
=========== ===== ====== ==== ==================================================
current_dac 25    538.78 um   col, rep (top edge); code0 to code5, vddl, nbias,
                                   ncasc (bottom edge)
bias        25    226.34 um   nbias, ncasc, ntail, vcas (top edge); iref (bottom
                                   edge)
=========== ===== ====== ==== ==================================================

vdd and vss run through both blocks, which stand 765 um below the pixels
with the precharge buffer, the level shifters and the conveyor still to be
drawn. The DAC holds its 24 cascodes in isolated p-wells in one deep n-well
at its foot, then a steering band of 6.44 um a bit, and then the unit
array: four rows of 32 unit stripes (replica, main, main, replica), each
stripe one unit sink under five poly sheets of 20 um, with each bit's
stripes symmetric about the row's centre, bit 0 next to it, and a dummy on
vss above and below the rows. The bias holds its PMOS mirror, reference
sinks, the four ncasc capacitors of 22 um a side (clear of capm.10), the
cascodes' p-wells in a deep n-well, and a row of 32 reference units and a
spare drawn as the DAC's. Both blocks have no DRC error in the kit's
KLayout deck or in Magic's full rules and match their schematics in LVS
(`signoff run signoff/current_dac.toml` and `signoff run
signoff/bias.toml`). The floorplans are in the design note "Layout of the
DAC and the bias". The pictures are drawn to the scale bar at their foot.

.. image:: images/current_dac.png

.. image:: images/bias.png

10. Noise on the storage capacitor
----------------------------------

Sampling the gate on 429 fF (drawn) leaves a kT/C noise of 98.3 uV rms at
27 C, against 130.8 uV on the previous drawing's 242 fF. The source's gm/I,
taken from the noise run below, is 7.9 /V at code 8, 3.7 /V at code 32 and
2.3 /V at code 63 (tt), so kT/C alone costs 0.078 %, 0.036 % and 0.022 % rms
of the LED current.

The programming noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise
bench holds the pixel in the DAC-only phase of its row, with the gate and
column switches on, the source diode-connected through col, the precharge
buffer off and the DAC sinking the code current, and computes the noise
density at the gate node from 1 Hz to 10 GHz. That density is integrated
from 60 Hz upwards, and its rms value is taken as the voltage held on the
gate when the gate switch opens. The voltage is converted to a current error
with the gate impedance of the diode-connected source (1/gm) from an .ac run
at the same operating point. The estimate assumes that the switch opens
fast against the node's bandwidth (about 230 kHz at code 8), so that the
held voltage carries the whole variance of the programming phase, and that
noise slower than one frame is a drift rather than a sampling error. The
randomness of the switch's channel charge is left out. Note that the DAC's
steering switches are fully-on nfet_g5v0d10v5 devices, for which ngspice
gives a negative thermal noise density with the kit's model. Each sits under a cascode and above a long
sink, which keeps its share of the gate noise small, but that share was not
computed apart.

The estimate is given in the following table, from `make noise` on
2026-12-23 (extracted pixel, column edge from its schematics, 25 runs of
the noise bench, ss at 0 C, ff and sf at 70 C, tt at 27 C, fs at 0 C).
The integral from 1 Hz, which ngspice's own total gives, is at most 0.7 uV
higher.

==== ====== ======== =========== ============= ===================
Code Corner DAC (nA) 1/gm (kOhm) Gate (uV rms) LED current (% rms)
==== ====== ======== =========== ============= ===================
8    tt     250.2    507.4       116.4         0.092
8    ss     249.4    501.9       109.0         0.087
8    ff     250.8    522.8       127.0         0.097
8    sf     251.5    542.4       123.3         0.090
8    fs     248.6    482.4       111.7         0.093
16   tt     500.3    365.2       130.8         0.072
16   ss     499.8    360.5       123.7         0.069
16   ff     500.8    376.2       141.0         0.075
16   sf     501.1    392.8       138.1         0.070
16   fs     499.3    344.8       125.6         0.073
32   tt     1000.4   270.8       153.1         0.057
32   ss     1000.3   265.3       146.0         0.055
32   ff     1000.6   282.0       163.7         0.058
32   sf     1000.5   294.6       161.9         0.055
32   fs     1000.5   253.7       147.0         0.058
48   tt     1500.7   231.9       171.7         0.049
48   ss     1500.1   227.4       164.8         0.048
48   ff     1501.2   242.2       182.7         0.050
48   sf     1501.5   253.5       181.8         0.048
48   fs     1499.6   216.5       164.8         0.051
63   tt     1969.7   223.3       191.9         0.044
63   ss     1965.7   220.9       185.5         0.043
63   ff     1972.9   231.2       202.6         0.044
63   sf     1976.7   245.0       203.7         0.042
63   fs     1961.2   207.1       183.4         0.045
==== ====== ======== =========== ============= ===================

The programming noise changes from frame to frame, since every row is
programmed again each frame, and it is independent from pixel to pixel. At
code 32 its 0.057 % rms (0.17 % at 3 sigma) is larger than the mismatch
spread below, which comes from transient runs without noise. Added as a
root sum of squares, the two give 0.22 % (3 sigma) at tt, against the
specification's 3 % and the stretch of 1.5 %. The stacked capacitor took
the noise at code 8 from 0.111 % to 0.092 % rms. Most of what is left is the
noise of the DAC and the source in the programming phase, which the larger
capacitor narrows in bandwidth but does not remove.

The spread of the sixteen LED currents at code 32 was taken from a
30-sample mismatch run of the column bench at tt, on the previous drawing of
the pixel (242 fF, not run again on this one), with the extracted pixel at
every site and the column edge from its schematics (`make mismatch`, which
runs `signoff sim signoff/column.toml column --corner tt --samples 30`,
seeds 1 to 30, on 2026-12-22). The results are given in the following
table.

=============================================== ========== ====
Figure                                          Value      Unit
=============================================== ========== ====
pooled relative variance, 30 samples            0.0022     %^2
spread, pooled 3 sigma                          0.14       %
largest relative variance of one sample         0.0039     %^2
=============================================== ========== ====

The pooled 3 sigma of 0.14 % (from 0.002161 %^2, which equals signoff's own
mean of the 30 samples) meets the specification's 3 % and the stretch of
1.5 %. The worst sample (seed 19) alone would give 0.19 %, and the CI run's
10 samples gave 0.13 %. Without mismatch the same bench gives 0.0016 %^2
(0.12 % at 3 sigma), so most of the spread does not come from mismatch.
`make mismatch JOBS=6` took 17 min 5 s with six runs side by side.

11. Column-to-column matching and DAC recovery
----------------------------------------------

Every column of a display has its own bias and DAC, so their mismatch is
the display's column-to-column spread, and it is worst at low grey. The
bench dac_codes solves the bias and the DAC alone, with col and rep held at
3.5 V, at codes 1, 2, 3, 4, 7, 8, 15, 16, 31, 32 and 63, over 30 mismatch
samples at tt (seeds 1 to 30, the kit's mismatch as signoff draws it). Its
rows give the mean and 3 sigma of the output against the code's own number
of 31.25 nA steps, and count the samples in which a major carry does not
rise. The spread before the DAC's redesign (weak-inversion unit sinks of
W 4 um, L 10 um, from the schematics) and after it (strong-inversion unit
sinks of five W 0.42 um, L 20 um devices in series, from the merged
extraction of the drawn DAC and bias) is given in the following table.
The figures before come from
`signoff sim signoff/column.toml dac_codes --samples 30` on the design
before the redesign, and those after from the CI run.

==== ========== =========== ========= ========== =========
Code Before,    Before,     After,    After,     Row (own)
     low (%)    high (%)    low (%)   high (%)   (%)
==== ========== =========== ========= ========== =========
1    -7.91      7.67        -1.78     1.34       -3 to 3
2    -4.38      5.12        -1.01     1.10       -3 to 3
4    -3.31      3.48        -0.93     0.90       -3 to 3
8    -2.23      2.38        -0.61     0.61       -3 to 3
16   -2.09      2.09        -0.67     0.61       -3 to 3
32   -1.54      1.80        -0.51     0.44       -1 to 1
63   -1.29      1.47        -0.40     0.34       -3 to 3
==== ========== =========== ========= ========== =========

Low and high are the mean less and plus 3 sigma over the 30 samples, in
percent of the code's ideal current.

No sample was non-monotonic at any of the carries from code 1 to 2, 3 to 4,
7 to 8, 15 to 16 and 31 to 32, before or after the redesign (rows
dac_monotonic_2 to dac_monotonic_32, at most 0 of 30).

The bench recovery programs code N in a 15 us row right after a row at
code 63, and again in a 150 us row after a row at code 63, at every corner
with the datasheet's 10 ns strobes, and compares the two LED currents. The
figures before and after the redesign are given in the following table,
the figures before from `signoff sim signoff/column.toml recovery --corner
tt,ss,ff,sf,fs` on the design before it and those after from the CI run
(extracted pixel, DAC and bias). The last two columns give col at the end
of the precharge against its final value at code 1.

====== ========= ========= ========= ========= ========= =========== ===========
Corner Code 1    Code 1    Code 2    Code 4    Code 8    Precharge   Precharge
       before    after     after     after     after     error,      error,
       (%)       (%)       (%)       (%)       (%)       before (mV) after (mV)
====== ========= ========= ========= ========= ========= =========== ===========
tt     2.86      0.32      0.34      0.24      0.16      -6.9        -1.50
ss     2.68      0.36      0.32      0.22      0.14      -6.8        -1.69
ff     3.00      0.33      0.37      0.27      0.18      -7.9        -1.72
sf     3.05      0.33      0.35      0.25      0.17      -7.9        -1.73
fs     2.83      0.33      0.35      0.24      0.17      -6.5        -1.38
====== ========= ========= ========= ========= ========= =========== ===========

Before the redesign, codes 2, 4 and 8 took 1.26 to 1.43 %, 0.63 to 0.72 %
and 0.31 to 0.37 %. Each bit of the DAC is now 2^k unit sinks, and the
bias's reference diode is 32 more units, so every bit's ratio to iref is
set by unit counts, and a 1.8 V PMOS pulls the source of a switched-off
cascode to vddl, so that the bit stops conducting into col at the code
change (design note "Column-to-column spread and DAC recovery").

12. The pixel's own supply
--------------------------

In a display the array's supply moves with what is lit, and a programmed
row's supply can lie apart from the column edge's. The bench supply holds
five pixels on the column lines, at codes 1, 8, 32 and 63 with a 3.0 V LED
and at code 63 with a 3.5 V LED, and moves their supply by dv down and then
up in 1 us ramps after programming, while the column edge and the row
drivers stay on vdd. Its figure is the LED current's change against the
current before the step. The figures below come from
`signoff sim signoff/column.toml supply --corner tt,ss,ff,sf,fs` with dv of
0.1 V (the bench's own) and with `--at dv=0.025` and `--at dv=0.05`, on the
extracted pixel with the merged extractions of the DAC and bias, run on
2026-12-24; the CI run gave the same 0.1 V figures. Each entry is the worst
over the five corners of the fall and of the rise.

========== ============ ============ ============ ============ ============ ============
Code (LED) 25 mV fall   25 mV rise   50 mV fall   50 mV rise   0.1 V fall   0.1 V rise
           (%)          (%)          (%)          (%)          (%)          (%)
========== ============ ============ ============ ============ ============ ============
1 (3.0 V)  -0.41 (fs)   +0.42 (fs)   -0.83 (fs)   +0.83 (fs)   -1.66 (fs)   +1.67 (fs)
8 (3.0 V)  -0.23 (ff)   +0.23 (ff)   -0.46 (ff)   +0.46 (ff)   -0.93 (ff)   +0.92 (ff)
32 (3.0 V) -0.18 (fs)   +0.17 (fs)   -0.37 (fs)   +0.33 (fs)   -0.78 (fs)   +0.65 (fs)
63 (3.0 V) -0.78 (ss)   +0.65 (ss)   -1.69 (ss)   +1.19 (ss)   -3.97 (ss)   +2.01 (ss)
63 (3.5 V) -0.82 (ss)   +0.69 (ss)   -1.78 (ss)   +1.26 (ss)   -4.15 (ss)   +2.13 (ss)
========== ============ ============ ============ ============ ============ ============

As built, the pixel holds every code within 1 % for a change of its supply
of up to 25 mV either way between the gate sample and display, which is the
limit that this column sets for the chip's power grid; at 50 mV code 63
moves by up to -1.78 % (ss, 3.5 V LED). The rows supply_code1,
supply_code63 and supply_code63_vf35 (0.1 V within 1 %) are missed and stand
on signoff/pending; codes 8 and 32 meet theirs. At code 63 the source is
programmed at a Vsd of 0.55 to 0.64 V against a Vdsat of about 0.6 V, and
vcas comes from the column edge, so the source loses 0.08 V of Vsd for a
0.1 V fall; at the lower codes the held gate follows the supply by 99.2 to
99.3 % (design note "Held current against the pixel's own supply").

The bench offset programs codes 1 and 8 with the pixel's supply 25 mV below
the column edge's, equal to it and 25 mV above it; the precharge buffer's
replica sits on the edge's supply, so the precharge carries the whole
offset. This bench writes no other row's latch during its slots and reads
each LED at 3.0 V only, unlike the copier bench. The copier errors from
`signoff sim signoff/column.toml offset --corner tt,ss,ff,sf,fs` (2026-12-24;
the CI run gave the same) are given in the following table, the worst over
the corners.

============================ ============== ============== ============
Case                         Code 1 (%)     Code 8 (%)     Row (own)
============================ ============== ============== ============
supply 25 mV below the edge  -1.36 (sf)     +0.80 (ff)     -3 to 3
supply equal to the edge     +1.70 (ff)     +0.77 (ff)
supply 25 mV above the edge  +3.23 (ff)     +0.79 (ff)
shift from no offset, below  -2.11 (sf)     +0.03 (ff)
shift from no offset, above  +1.67 (sf)     +0.03 (fs)
============================ ============== ============== ============

The column therefore allows a programmed row's supply to lie up to 25 mV
below its own (rows offset_code1 and offset_code8, met at every corner),
and less than 25 mV above it: at 25 mV above, code 1's copier error reaches
+3.23 % at ff. Code 1 moves by 1.6 to 2.1 % for 25 mV either way, so the
offset takes most of code 1's budget; code 8 does not move.

13. Known limits
----------------

- The sign-off's extraction writes the junctions of the isolated p-wells of
  the drawn DAC and bias as capacitance only, so their leakage reaches no
  bench, and the combined library's junction models stop every transient
  run. Runs with the kit's ngspice cards on the drawn blocks (`make wells`
  and its one-bench mode, outside CI) moved the code 8 settling error by at
  most 0.03 %, the copier errors at every corner by at most 0.025 % (code
  1, sf), the monitor's readings by at most 0.001 % and the start-up time
  by at most 0.09 us, every bench at every corner (design note
  "Isolated-well junctions of the DAC and bias cascodes").
- The precharge buffer, the level shifters and the conveyor have no layout,
  so every figure uses their schematics, with the extracted pixel, DAC and
  bias. The lines vcas and ntail across the DAC and the column lines from
  the edge to row 0 are estimated loads.
- The plots of sections 5, 7 and 8, the 30-sample mismatch run and the
  noise estimate of section 10, the edge-time and write-window sweeps of
  section 6 and the crossed corners were made before the DAC's redesign,
  with the column edge from its earlier schematics, and were not made
  again on the drawn DAC and bias.
- The programming noise is an estimate from .noise at the operating point
  of the programming phase, not a simulation of the clocked copier
  (section 10), and the spread from transient mismatch runs carries no
  noise.
- The write window (section 6) comes from single writes at swept points. Two
  or more writes in one part of the window were not simulated together.
  The window bench programs the second row in a slot at 95 us, inside the
  power-up time; that row's own current is not measured.
- The held current follows the pixel's own supply: a 0.1 V change after
  programming moves code 1 by up to 1.67 % and code 63 by up to -4.15 %
  (section 12). The redesign that refers the cascode's gate to the pixel's
  supply is not built yet.
- Three CI runs of 2026-12-24 took 43 min 53 s (2,633 s), 38 min 45 s
  (2,325 s) and 33 min 5 s (1,985 s) on 8 cores, all over the plan's 30
  minutes. In the first, with eight runs side by side, the test-mode run took
  11.3 to 12.7 minutes a corner, the monitor bench 9.6 to 10.9 and the
  column bench 3.6 to 4.9; the test-mode, monitor, tile and supply benches
  use ngspice's Sparse solver, since with KLU the test-mode run at 70 C
  crawled and had not finished after 120 minutes (design note "Column bench
  run time").
