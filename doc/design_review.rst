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
       prog_dummy falls 4 ns after prog_gate_b has reached vdd, with 1 to
       2 ns edges at the pixel, and the precharge buffer holds col between
       rows.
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
     - The storage capacitor is at least 230 fF as drawn (242 fF, 11 by
       11 um), over the pixel's transistors.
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
       printed in both phases (0.75 V at code 63, tt).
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
