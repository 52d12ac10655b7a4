.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan review and their fixes
.. ---------------------------------------------------------------------------

Design review
=============

1. Review of the plan
---------------------

The plan was reviewed before any circuit existed, by readers who had only the
specification and the plan. Each finding below is a worked case with its
failing numbers, taken from hand calculation on the kit's models. The plan
carries every fix, and no limit of the specification was eased. The last column
names the bench or run that shows the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, code 8. A gate switch from the gate to the source's drain leaves
       its drain-side charge on a 4 fF node, which hands about 95 % of 3.2 fC
       back to the gate. A half-size dummy cancels only half, so the copy
       errs by -5 % to -10 %.
     - high
     - Both calibration switches land on col, where 1 pF absorbs the charge.
       prog_dummy falls 4 ns after prog_gate_b has reached vdd, and the
       precharge buffer holds col between rows. The first cut asked for 1 to
       2 ns edges at the pixel; the benches now run the datasheet's 10 ns
       (section 4, D5).
     - copier bench, codes 8 and 63, every corner; the edge sweep of 1 to
       20 ns outside CI (Copier error against row-strobe edge time,
       section 1)
   * - R2
     - ff, 70 C, code 8. The source's Vsd steps from 1.11 V while
       programming to 2.49 V while driving the LED, which adds +3.5 %
       through channel-length modulation, DIBL and Cgd. At ss the forward
       voltage spread costs 2.1 % against a 2 % limit. A longer source is
       worse in this kit.
     - high
     - A PMOS cascode under the source, its gate on vcas from a diode on vdd,
       holds the source's Vsd in both phases. The precharge replica has the
       same cascode.
     - copier bench, which prints the source's Vsd in both phases; vf bench
       at ss
   * - R3
     - ff, low capacitance, code 8. With a 0.84/0.5 um gate switch and a
       100 fF storage capacitor (89 fF at cap-low), 0.3 fC of residue costs
       2.2 % to 2.4 %.
     - high
     - The storage capacitor is at least 230 fF as drawn. It was first
       242 fF (11 by 11 um) over the pixel's transistors, and is now 429 fF,
       two stacked MIM capacitors beside them (section 4, D1 and D2).
     - copier bench at code 8, every corner
   * - R4
     - droop, tt, 70 C. ngspice's default gmin of 1e-12 S across each
       junction leaks 4.4 pA into the held gate, 440 times the kit's real
       junction leakage, and the gate rises 0.48 V in a frame.
     - high
     - gmin = 1e-15 S in the configuration's spice options, and junction
       areas on every device. The operating point does not converge at that
       gmin, so transient benches start cold with ramped supplies.
     - droop bench at every corner; the known-answer test in
       tests/leakage.test, which holds a 10 um^2 diffusion's droop within a
       factor of 2 of the kit's junction current
   * - R5
     - droop, tt, 70 C, LED dark for most of the frame. The source's drain
       rises to vdd and a gate switch tied to it leaks about 40 fA at
       Vsg = 0. The plan's bench held the LED on, the best case.
     - medium
     - The gate switch's far side is the held col (R1). The droop bench holds
       one pixel lit and one dark with two short enable windows, and reports
       the worse change.
     - droop bench at every corner
   * - R6
     - The kit's sf corner makes the NMOS fast and the PMOS slow, so the
       locked sf corner at 5.25 V and 1.71 V logic was the easiest case for
       the level shifter. The hardest case was in no corner.
     - medium
     - The lock puts fs at 5.25 V, 1.71 V logic and 0 C. The level shifter's
       pull-downs sink 2.19 times the load current at fs.
     - column bench PWM errors at fs; the level shifter's unit run at fs with
       sixteen latches on its data line
   * - R7
     - ss, 4.75 V, vtest 2.5 V, code 63. The conveyor's PMOS cascode in the
       vdd well has a threshold of about 1.57 V from body effect, so its OTA
       leaves saturation and monl sits 0.3 to 0.4 V above vtest.
     - medium
     - The cascode sits in its own n-well tied to monl, and the mirror is a
       wide-swing cascode.
     - monitor bench at vtest 2.5, 3.0 and 3.5 V; conveyor_loop at vtest 2.5
       and 3.5 V
   * - R8
     - CI on 8 cores. About 66 runs, 25 of them 16-pixel runs of 3 to 5
       minutes, take 30 to 36 minutes, and a droop run at the default
       maximum step takes 28 minutes.
     - medium
     - Row strobes come from PWL sources through a series resistance into
       the row line's capacitance, and the droop hold lets the step grow to
       10 us.
     - the run times in the sign-off logs; the column bench's time, in the
       design notes

2. Cases from a second reading of the plan
------------------------------------------

A second reading of the plan and the specification raised four cases, none of
them simulated by the reader. Each was checked as shown in the following
table, on the schematic at the five corners of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Case
     - Outcome
     - Covered by
   * - S1
     - No bench ran code 63 into a 3.5 V LED at ss and 4.75 V, where the
       cascode's headroom is smallest (0.08 V by the plan's numbers), so a
       lower vcas could pass every row and still lose current there.
     - The copier bench steps each programmed pixel's LED through 3.0, 2.5
       and 3.5 V at codes 8 and 63, and reports the error of largest
       magnitude. The worst at code 63 is -0.26 % (sf). The source's Vsd is
       printed in both phases (0.58 V at code 63, tt).
     - copier bench, every corner
   * - S2
     - The sequencer could strobe a measurement before monl has charged from
       its parked 0 V, since nothing fixes the delay from selection to
       measure.
     - The conveyor takes 22 to 25 us to settle within 1 % at code 8 from
       display mode (unit runs). The monitor bench reads 42.5 us after
       selection, its first point starting from the parked line. The
       sequencer waits 45 us from selection to measure strobe, and its bench
       on the model fails any shorter wait and any reading taken before the
       model's 25 us monitor settling.
     - monitor bench; sequencer bench, with the planted early measure
       strobe
   * - S3
     - A signed change passes a maximum-only row however large a loss, so a
       10 % fall in LED current would pass the 2 % vf row and an 8 % droop
       the 5 % droop row.
     - benches/figures.tcl reports both as magnitudes and picks the worse
       droop case by magnitude.
     - tests/figures.test, with rising and falling currents in both orders
   * - S4
     - The conveyor's phase margin was checked at no stated pixel current,
       though the monitor line's pole moves with the code.
     - conveyor_loop runs codes 8 and 63 at vtest 2.5 and 3.5 V and reports
       the lowest margin, 87.8 degrees (ff).
     - conveyor_loop bench, every corner

3. Review of the first landing
------------------------------

The landed schematics were reviewed by simulation. Each finding below was
run on the netlists, and the last column names what covers it now. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Start-up, 1 us supply ramp, ss and fs at 0 C. The DAC current was
       still far from its final value when every bench programmed its first
       row at 30 us, so the copier error at code 8 read 1.64 % at fs and row
       0 of the column bench read 1.66 % (fs) and 0.93 % (ss) below the
       other rows. No row showed the bias's start-up.
     - high
     - The start-up bench runs the bias and DAC at code 63 from 0 V with
       1 us and 1 ms ramps. The DAC current settles within 0.5 % at most
       44.6 us after the ramp (fs, 1 us ramp). The power-up time is 100 us,
       and every bench starts its first row slot at 110 us. The copier error
       at code 8, fs, is then 0.41 %, and row 0 lies within 0.03 % of the
       other rows at ss and fs.
     - row bias_startup at every corner; copier and column benches at ss
       and fs; design note "Bias settling after power-up"
   * - L2
     - Row-strobe edges of 10 ns with prog_dummy 5 ns behind the start of
       the prog_gate_b edge. The dummy starts to conduct while the gate
       switch is still on, and the copier error at code 8 rises several-fold.
     - medium
     - The row-driver model gives every strobe one edge time, and prog_dummy
       falls 4 ns after prog_gate_b has reached vdd. The copier bench was
       swept over 1, 5, 10 and 20 ns at every corner. Every corner holds up
       to 10 ns (2.35 % at ff), and 20 ns misses at ff (3.08 %), so the row
       drivers must give edges of at most 10 ns at the pixel.
     - `make edges`, outside CI, and its table "Copier error against
       row-strobe edge time"; design note "Copier error with slow row-strobe
       edges"
   * - L3
     - The DAC and bias cascodes sit in isolated p-wells, whose junctions to
       the deep n-well and the substrate are missing from the schematics,
       with their leakage at 70 C and their capacitance on the steering
       nodes.
     - low
     - Not in the schematics. With the junctions drawn as the kit's p-well
       to deep n-well and deep n-well to substrate diodes, every transient
       bench stopped within 13 ns, because the combined library's cards
       scale a tiny series resistance by the area. Reruns of the copier,
       monitor, settling and start-up benches at every corner with the
       kit's ngspice cards moved the copier errors by at most 0.01 %, the
       monitor errors by at most 0.001 % and the code 8 settling error by
       up to 0.29 %, all within their rows. The start-up bench converged
       once its reference got a compliance to its own supply. The bodies
       stay on their sources, and the item stands in signoff/pending as a
       tool row.
     - `make wells`, outside CI; design note "Isolated-well junctions of
       the DAC and bias cascodes"
   * - L4
     - A design note gave the first row slot at 5 us, while the benches
       started at 30 us.
     - low
     - The notes "Operating point fails at gmin = 1e-15 S" and "Bias
       settling after power-up" now give the benches' 110 us.
     - reading of the notes against the benches

4. Review of the drawn pixel
----------------------------

The landing that built the whole specification was reviewed on its netlists,
benches, layout scripts and extraction, with single benches at one corner
and decks run beside them on the extracted pixel. The findings D1 to D10
come from that reading and P1 to P5 from a reading of the changed plan by
hand calculation. No limit was eased. Findings marked open belong to work
that has not been built yet (the rest of the drawn column edge, the column
extracted as one and the display-width model).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The pixel had no LED pad. led lay on metal 1 under the storage
       capacitor and the gate's metal 4 was the topmost conductor, so a
       bonded array's anode pad over the capacitor would couple about 4 fF
       onto the held gate, -21 % at code 8 (estimate).
     - high
     - A metal 5 LED pad of 8.4 um by 8.4 um in the lower left of the
       pixel, beside the capacitor. The gate lies under a vdd plate on
       metal 5, which is the top plate of a second MIM capacitor stacked on
       the first. Every bench connects its LED at the pad, which is the
       extracted pixel's led port. led couples 0.002 fF onto g, from
       0.010 fF.
     - extraction (design note "Pixel under the bonded LED array"); copier,
       vf and tile benches on the extracted pixel
   * - D2
     - capm.10. The MIM capacitor straddled the n-well, the source's
       diffusion and poly, local interconnect and metal 1. Neither the
       kit's KLayout deck nor Magic's rules check the rule.
     - high
     - The capacitor lies in the upper right quarter over the column lines
       on metal 2 alone, outside both n-wells. The project checks capm.10
       on the built GDS (layout/capm10.tcl, a KLayout rule deck).
     - `make capm` in `make test`, on the pixel and the tile;
       tests/capm10.test with known layouts that straddle and that do not
   * - D3
     - A latch write in another row 0.1 us before the gate sample gave
       +3.01 % at code 8 (tt), because qb ran beside col for about 16 um
       (1.37 fF). No bench wrote a latch during a slot and the datasheet
       gave no window.
     - high
     - The latch moved to the lower right quarter, and qb reaches the
       enable switch on its own riser east of the copier block: 0.087 fF
       to col. The write window is derived at code 1 with the capacitor as
       drawn and stated in the datasheet with the writes that fit in a
       slot. The copier bench writes another row at both edges of the
       window at every corner.
     - copier bench at every corner, with the project's row copier_code1;
       `make window` and its document "Write window of a row slot"
   * - D4
     - Selecting a pixel in test mode moved its gate by -2.37 mV through
       0.115 fF from mon_sel_b, +1.80 % at code 8 (ff), and no row compared
       the reading with the display current.
     - medium
     - mon_sel_b is the lowest row line, 8 um from the gate, which lies
       under the vdd plate: 0.017 fF. The monitor bench also compares each
       reading at codes 8 and 63 with the same pixel's display current,
       unselected with its output at vtest.
     - monitor bench, the project's row monitor_display
   * - D5
     - Every copier run in CI used 1 ns row edges, while the datasheet
       allowed 10 ns. On the extracted pixel at 10 ns the code 8 error was
       1.93 % (ff). The edge table came from the schematic pixel.
     - medium
     - Every bench's row strobes take the datasheet's 10 ns edges and
       250 ns latch writes. The edge sweep was run again on the extracted
       pixel with 1, 5, 10, 20 and 50 ns edges.
     - copier bench; `make edges` and its document "Copier error against
       row-strobe edge time"
   * - D6
     - After a step down from code 63 the DAC's output is 0.50 to 0.60 nA
       high at the gate sample, so code 1 settles to +2.74 % (ss, 0 C) and
       +2.97 % (ff, 70 C) in a 15 us row.
     - medium
     - A 1.8 V PMOS pulls the source of every switched-off cascode to vddl,
       above ncasc, so the bit stops at the code change. Codes 1, 2, 4 and 8
       after a code 63 row now settle within 0.4 % (design note
       "Column-to-column spread and DAC recovery").
     - bench recovery, the project's rows recovery_code1 to recovery_code8
       at every corner
   * - D7
     - The bias and DAC alone over 30 mismatch samples at tt give a 3 sigma
       spread of 7.80 % at code 1, 2.30 % at code 8, 1.66 % at code 32 and
       1.38 % at code 63, which a display shows as column stripes.
     - medium
     - The DAC and the bias's reference are built from one unit sink of five
       W 0.42 um L 20 um devices in series, in strong inversion. The bias
       and DAC's output now lies within 1.8 % (code 1) and 0.51 % (code 32)
       at 3 sigma, monotonic in every sample.
     - bench dac_codes over 30 samples, the project's rows dac_spread_code1
       to dac_spread_code63 and dac_monotonic_2 to dac_monotonic_32
   * - D8
     - The bias's ncasc capacitor (45 um a side) is wider than the kit's
       generator draws, and the conveyor's 28 um capacitor is wider than the
       column pitch.
     - low
     - The bias's ncasc capacitor is two stacks of 22 um by 22 um plates in
       the drawn bias. The conveyor is not drawn yet, so its capacitor is
       open.
     - `signoff run signoff/bias.toml` (DRC of the drawn bias); the conveyor
       is not built yet
   * - D9
     - The column bench places the extracted pixel cell by cell, so
       coupling between neighbouring pixels is seen only in the tile bench.
     - low
     - Open.
     - not built yet
   * - D10
     - The Makefile's .PHONY line used CURVE_PARTS before it was set and
       named targets that have no rule. Section 2, S1, gave the source's
       Vsd at code 63, tt, as 0.75 V, while runs read 0.58 V.
     - low
     - Both mended. S1 gives the copier bench's figure.
     - reading of the Makefile and the copier bench's vsd_program figure
   * - P1
     - A switched-off DAC bit's cascode keeps charging its floating source,
       so the tail after a step down does not yield to stronger sinks.
     - high
     - The pull-ups of D6 stop the switched-off cascode at once. The
       precharge lands within 1.8 mV of the final gate voltage at code 1.
     - bench recovery at every corner
   * - P2
     - Code 1 settles in about 3.5 time constants of the DAC-only phase,
       and a stacked second capacitor multiplies the residue of the
       precharge error by about 1.65.
     - high
     - In part. The stack was kept because code 1 after a row at code 1
       settles within -0.12 % to +0.01 % over the five corners, against
       -0.08 % to +0.03 % before it. The display model's share is open.
     - `signoff sim curves/column_curves.toml settling_code --at code=1`,
       outside CI
   * - P3
     - A write window set at code 8 costs about 4 % at code 1.
     - medium
     - The window is derived at code 1 with 250 ns writes, and the writes
       that fit in a slot are stated in the datasheet.
     - `make window`; copier bench with the row copier_code1
   * - P4
     - CI time: series-stacked DAC units and a configuration for every
       drawn block push CI past 30 minutes.
     - medium
     - Each bit's stacks are drawn with their inner nodes joined, and the
       extraction's equal parallel devices are merged into one device for
       each bit, stack level and half (167 in the DAC against 1,028). The
       transient benches use KLU for the extraction's coupled nodes, except
       the test-mode, monitor and tile benches, which Sparse runs in
       a fraction of KLU's time (in the test-mode run at 70 C, KLU's steps
       failed to converge).
     - the column bench's time (design note "Column bench run time"); the
       CI run's time in the README
   * - P5
     - Ping-pong sub-pixels with one matrix-wide swap fall at a different
       bit of each row's rolling sequence.
     - low
     - Open.
     - not built yet

5. Review of the pixel under the LED array
------------------------------------------

The landing that drew the pixel with its metal 5 pad and a stacked storage
capacitor under a vdd plate was reviewed on its layout scripts, extraction,
capm.10 check and benches, with decks run beside them on the extracted
pixel; Q1 to Q4 come from a reading of the changed plan (section 6.5) by hand
calculation. The findings on the pixel's own supply are listed below; those
on rows lit during a slot and on couplings across the cell edge (W1, W3 to
W5, Q5) are not entered here yet. Findings marked open belong to work that
has not been built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W2
     - The pixel's own supply falling by 0.2 V after programming, with the
       column edge at vdd, moved the current by -3.0 to -3.2 % at code 1
       and -8 to -11 % at code 63; no bench moved the pixel's supply apart
       from the edge's.
     - high
     - Open. The bench supply now measures it at every corner: a 0.1 V
       change moves code 1 by -1.42 to -1.66 % (fall) and +1.43 to
       +1.67 % (rise), code 8 by at most -0.93 %, code 32 by at most
       -0.78 % and code 63 by -2.63 to -3.97 % (-4.15 % with a 3.5 V LED,
       ss). The redesign of plan section 6.5 is not built.
     - bench supply, the project's rows supply_code1 to supply_code63_vf35
       (codes 1 and 63 missed, on signoff/pending); design note "Held
       current against the pixel's own supply"
   * - Q1
     - At code 63 the source's Vsd is 0.55 to 0.63 V against a Vdsat of
       about 0.6 V, so a 0.1 V droop moves code 63 by -3 to -4 %; at vf
       3.5 V and 4.75 V the source and cascode share 1.05 V.
     - high
     - Open. The kit's model gives the source a Vdsat of 0.61 V (tt) and
       0.59 V (ss) at code 63 against a Vsd of 0.59 and 0.56 V as
       programmed, and a 0.1 V fall takes 0.077 to 0.079 V of it at every
       corner. Section 4.1's headroom at code 63 is redone below for the
       pixel as built.
     - bench supply, code 63 with 3.0 V and 3.5 V LEDs at every corner (ss
       and sf at 4.75 V)
   * - Q2
     - A code 1 row whose supply lies 23 mV below the edge's is precharged
       23 mV high and settles to about -1.7 % by hand.
     - high
     - In part. The bench offset measures it: with the pixel's supply
       25 mV below the edge's, code 1 moves by -1.64 to -2.11 % from its
       figure without the offset and its copier error stays within
       -1.36 % to -0.26 %, inside the row's 3 %; 25 mV above gives up to
       +3.23 % (ff). The precharge is not yet referred to the programmed
       row's supply, and code 1 has no longer slot.
     - bench offset, the project's rows offset_code1 and offset_code8 (met
       at every corner)
   * - Q3
     - The supply change between the sample and display is a limit for the
       chip's power grid, in both signs, and no document stated it.
     - medium
     - The datasheet (section 12) states it for the pixel as built: within
       1 % at every code and corner for up to 25 mV either way, from runs
       at 25 mV, 50 mV and 0.1 V. The display model does not carry it yet.
     - bench supply with `--at dv=0.025` and `--at dv=0.05`, outside CI
   * - Q4
     - A source with more margin alone leaves about 0.3 % for 0.1 V at
       code 1, and the devices alone put about 0.9 fF on the gate to nodes
       other than the supply.
     - medium
     - Open. The held gate follows the supply by 99.2 to 99.3 % (the
       source's Vsg falls by 0.71 to 0.84 mV for a 0.1 V fall, hand copies
       of the supply deck at tt and ss).
     - bench supply

The headroom of the plan's section 4.1, redone at code 63 with a 3.5 V LED
at 4.75 V on the pixel as built, is given in the following table. The
figures come from hand copies of the supply deck with the devices' vds,
vdsat and the anode saved, on the extracted pixel with the supply as
programmed; the ss anode is 4.75 V less the two drops and the enable
switch's 0.02 V, since it was not saved there.

====== ====== =========== ============= ============= ============== ==============
Corner Supply Anode (V)   Source Vsd    Source Vdsat  Cascode Vsd    Cascode Vdsat
       (V)                (V)           (V)           (V)            (V)
====== ====== =========== ============= ============= ============== ==============
ss     4.75   about 3.68  0.552         0.593         0.503          0.207
sf     4.75   3.693       0.633         0.667         0.403          0.246
====== ====== =========== ============= ============= ============== ==============

Source and cascode share 1.04 to 1.06 V. The source sits 0.03 to 0.04 V
below its Vdsat at both corners, which the copy tolerates only because the
cascode holds its Vsd equal while programming and while driving. The
cascode keeps 0.16 to 0.30 V of margin, and the sf corner is the tighter.

5.1 Review of the proposed sampled cascode gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The change of trials 1 and 2 of the design note "Held current against the
pixel's own supply" was reviewed before it is built, independently of the
proposal, on edited copies of the supply, copier and vf decks and on decks
of single devices, at ss, sf and fs. The proposal is a 5 V
PMOS switch (W 0.42 um, L 0.5 um, on prog_col_b) that samples vcas onto a
node vcasl driving the cascode's gate, held by a 5 V PMOS gate capacitor
(W 2.6 um, L 2.6 um, about 19 fF at 1.9 V) to the pixel's supply, and the
held gate's wiring shielded from the substrate. With it, a 0.1 V change of
the pixel's supply moves code 63 by -0.25 to -0.34 % (ss, sf), against up
to -4.15 % as built. The review judged it not yet sound to build, for the
findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The source is still below its Vdsat at code 63 with the change. At
       vf 3.5 V and 4.75 V its Vsd is 0.519 V against 0.593 V (ss) and
       0.600 V against 0.667 V (sf); the cascode takes the spare voltage
       (0.539 V against 0.205 V at ss). The two Vdsat add to 0.80 V (ss)
       and 0.91 V (sf), so moving vcas alone cannot give both devices a
       margin at sf.
     - high
     - Open. A source with a lower Vdsat at code 63 (W 2 um at L 4 um
       lowers it by about 1/sqrt(2) by square law, at some cost in gate
       capacitance and code 1 settling), then vcas set for a stated
       margin on each device after a 0.1 V fall at ss and sf, with the
       cascode saturated while programming at ff, code 8.
     - supply deck with the devices' vds and vdsat saved, ss, sf and fs,
       with the change
   * - R2
     - The held cascode gate takes a pedestal when prog_col_b opens the
       switch while the vcas line still moves from the row's own edge:
       vcasl holds 3 to 44 mV above vcas, and the copier error at code 63
       moves from +0.18 % to -1.51 % (ss) and -1.27 % (sf), within the
       row's 3 % but half of it.
     - medium
     - Open. Sample vcasl on prog_gate_b with a dummy on prog_dummy, sized
       for a pedestal near zero (a W 0.42 um dummy on a W 0.84 um switch
       over-cancels, leaving vcasl about 19 mV below vcas).
     - copier deck at ss and sf with the change, against the pixel as
       built
   * - R3
     - The sampled gate alone leaves code 1 at 1.08 to 1.10 % for 0.1 V,
       over the row's 1 %; with the gate's 1.69 fF to the substrate moved
       to vdd in the netlist it is 0.56 to 0.66 %. That shield exists only
       as a netlist edit.
     - medium
     - Open. Draw the shield under the gate's wiring with the sampled gate
       and judge the row on the new extraction, which must show the
       1.69 fF gone and not moved to another node.
     - supply bench on the re-extracted pixel at every corner
   * - R4
     - 2.0 % of the drain's swing reaches vcasl through the cascode's
       overlap, so code 63 moves by -1.09 % (ss) and -0.96 % (sf) as the
       LED's forward voltage goes from 2.5 to 3.5 V, against -0.32 % as
       built. No row fails.
     - low
     - Mostly the triode source of R1; a larger hold capacitor lowers the
       share in proportion.
     - copier and vf decks at ss and sf with the change
   * - R5
     - vcasl is a node of about 23 fF, so 0.01 fF from a line that swings
       5 V moves it by about 2.2 mV, about 0.1 % at code 63 (hand
       calculation from the copier runs' 0.045 % per mV). mon_sel_b in
       test mode and data and data_b during display matter most.
     - low
     - Keep vcasl's wiring under about 0.02 fF from mon_sel_b, write, data
       and data_b, draw the capacitor at about 2.66 um square inside the
       copier block's n-well and clear of the MIM capacitor, and rerun the
       monitor bench on the re-extracted pixel.
     - not run; no layout was drawn

The same review found these cases sound with the change. Programming and
code 1 settling are unchanged, since vcasl equals vcas within 0.1 mV
through the DAC-only phase (copier error at code 1 +0.94 % against +0.93 %
at ss, +1.09 % against +1.06 % at sf). Before the first programming vcasl
follows vdd, so the cascode is off and no LED draws more than 0.42 nA with
unwritten latches. A row's first programming kicks vcas by 103 mV, back
within 0.1 mV after 1 us. While an LED is off vcasl rises by 0.14 to
0.18 V and returns within 0.1 mV on turn-on, and the current is back
within 0.004 % 4 to 5 us after turn-on at code 1, as fast as the pixel as
built. The capacitor stays in inversion in hold at every corner run (Vsg
1.78 to 2.01 V). vcasl leaks 2.7 fA at 70 C in an operating-point deck,
about 1.9 mV over a 16.7 ms frame and about -0.07 % at code 63. The tt and
ff corners, the offset, start-up, droop, monitor, test-mode and column
benches, several rows programmed together and mismatch were not run with
the change.
