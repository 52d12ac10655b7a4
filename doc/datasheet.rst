.. ---------------------------------------------------------------------------
.. datasheet.rst    datasheet of the pixel-drive column
.. ---------------------------------------------------------------------------

biolux-column datasheet
=======================

Every figure below comes from the CI run of 2026-12-22 (`bash .ci/run` in a
fresh clone, `signoff run signoff/column.toml` and
`signoff run signoff/pixel_tile.toml`), unless a table names another run.
Each table says whether its figures come from the extracted pixel, the
schematic or the real-number model. The plots of the main curves, the
30-sample mismatch run and the programming-noise estimate from .noise are
not made yet, and stand in signoff/pending.

1. Description
--------------

biolux-column is one column of sixteen current-programmed pixels for a GaN
micro-LED microdisplay on SKY130, with its column circuits: a 6-bit current
DAC, a precharge buffer, three 1.8 V to 5 V level shifters and a test-mode
monitor conveyor. Each pixel copies the DAC's current into its own cascoded
5 V PMOS source and holds the gate voltage on a 242 fF MIM capacitor, so the
source's threshold and mobility mismatch cancel and no per-pixel trim is
needed. A one-bit latch in the pixel switches the LED for binary-coded PWM.

Features:

- LED current 31.25 nA to 1.97 uA in 64 steps, set by the DAC code
- spread over the column at code 32 of 0.13 % (3 sigma), untrimmed
- copier error within 0.7 % at codes 8 and 63 over the five corners
- droop under 0.3 % over a 16.7 ms frame at 70 C
- 15 us row slot, 100 us power-up time
- test mode that copies each pixel's current to a monitor pin for wafer test
- 25 um by 25 um pixel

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
column load                        1              pF
vtest                       2.5    3.0     3.5    V
mon voltage                 1.5    2.5     3.5    V
=========================== ====== ======= ====== ====

5. Electrical characteristics
-----------------------------

The characteristics over the five corners are given in the following table,
from the CI run's spec/values.csv. The analog figures come from the
extracted pixel at every site with the column edge simulated from its
schematics. Typical is the tt corner, and for the monitor the worst of its
nine points at tt. Droop and the monitor are taken at 70 C at every corner.

====================================================== ======== ======== ======== ====== =============
Parameter                                              Min      Typ      Max      Unit   Limit
====================================================== ======== ======== ======== ====== =============
mean LED current, code 32                                       0.99794           uA     0.95 to 1.05
spread, pooled relative variance, code 32, 10 samples           0.0020            %^2    at most 1
copier error, code 8                                   0.205    0.393    0.672    %      -3 to 3
copier error, code 63                                  -0.312   0.176    0.267    %      -3 to 3
droop over 16.7 ms, code 32, 70 C                      0.204    0.237    0.281    %      at most 5
code 8 settling error in a 15 us row                   0.350    0.381    0.419    %      -2 to 2
LED current change, vf 2.5 to 3.5 V, code 32 (ss)                        0.123    %      at most 2
monitor reading error, codes 8 to 63, 70 C             -0.363   -0.076   0.011    %      -1 to 1
display-mode overhead current                                   11.1              uA     at most 40
precharge loop phase margin                            77.7     78.3     79.1     deg    at least 60
conveyor loop phase margin                             89.0     89.1     89.2     deg    at least 60
start-up time, DAC at code 63 within 0.5 %             30.2     38.9     44.4     us     at most 100
PWM states differing from the written bit-planes       0        0        0        pixels at most 0
====================================================== ======== ======== ======== ====== =============

The spread of 0.0020 %^2 is a 3 sigma spread of 0.13 % of the LED current.
The tile of 2 by 4 extracted pixels gives a copier error at code 8 of 0.34 %
(ss), 0.54 % (tt) and 0.85 % (ff) for a pixel programmed between two
neighbours at code 63 (`signoff run signoff/pixel_tile.toml`).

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
select-to-measure wait in test mode              45           us
================================================ ============ ====

Each row slot contains a dark write (0 to 0.5 us), the calibration switches
on from 0.5 us, precharge until 3 us, DAC-only settling until 13.5 us, the
gate sampled at 13.5 us, the pixel released and the precharge buffer back
on col at 14 us, and the first PWM bit written from 14.0 to 14.5 us.

The edge requirement comes from the sweep of the copier error against edge
time ("Copier error against row-strobe edge time", schematic pixel). Every
corner holds with 10 ns edges (2.35 % at code 8, ff), and 20 ns edges miss
at ff (3.08 %). The power-up time covers the worst start-up of 44.4 us (fs,
1 us supply ramp).

7. Test mode
------------

With test high the conveyor holds monl at vtest and mirrors the current that
flows into monl onto mon. Each row is programmed as in display mode with its
latch set to 1, and then one row at a time pulls mon_sel_b low. monl
charges from its parked 0 V in up to 25 us at code 8, so a reading must wait
45 us after the selection. The test-mode sequencer (document "Test-mode
sequencer") runs this sequence from a 10 MHz clock. Its flow on sky130hd
leaves no route violation, with setup slack of 77.6 ns (slow) and 79.0 ns
(fast) and hold slack of 0.88 ns (slow) and 0.12 ns (fast) at a 5 % derate.

The transistor run driven by the sequencer's logic (bench testmode) reads 3
pixels a corner (2 at sf) more than 1 % off their own current, so test mode
through the sequencer is not yet met. The monitor bench, which selects each
point from its own row drivers, reads within 0.37 % at every corner.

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
tt     1.00118           0.048               -2 to 2       0.008     -0.014
ss                       -0.009              -2 to 2       -0.074    0.115
ff                       0.091               -2 to 2       0.074     -0.119
sf                       -0.008              -2 to 2       0.152     -0.242
fs                       0.080               -2 to 2       -0.167    0.264
====== ================= =================== ============= ========= =========

9. Layout
---------

The pixel is drawn at 25 um by 25 um (625 um^2) with the kit's 5 V devices.
Column lines run on metal 2 and row lines on metal 3 from edge to edge, and
the storage capacitor lies over the PMOS well. The 2 by 4 tile measures
50 um by 101.85 um with its supply straps. It has no DRC error in the kit's
KLayout deck or in Magic's full rules, and matches its schematic in LVS.

.. image:: images/pixel.png

10. Noise on the storage capacitor
----------------------------------

Sampling the gate on 242 fF leaves a kT/C noise of 131 uV rms at 27 C. With
a gm/I of about 7 /V at code 8 that is about 0.09 % rms of the LED current,
and less at higher codes. This is an estimate from kT/C alone. ngspice has
no periodic noise analysis and its devices are silent in transient, and the
programming noise from a .noise run has not been estimated yet.

11. Known limits
----------------

- Test mode driven by the sequencer's logic misses its row (see section 7).
- The junctions of the isolated p-wells of the DAC and bias cascodes are not
  in the schematics, because the combined library's junction models stop
  every transient run. Runs with the kit's ngspice cards moved the copier and
  monitor errors by under 0.001 %.
- The column edge has no layout, so every figure uses its schematics.
- A 16-pixel run with the extracted pixel took 3 min 31 s (column bench) and
  6 min 23 s (monitor bench, on a loaded machine) on one core, over the
  plan's 3 minutes a run.
