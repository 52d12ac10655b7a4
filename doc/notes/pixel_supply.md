# Held current against the pixel's own supply

## 1. Benches

In a display the supply of the array moves with what is lit, and the
programmed row's supply can also lie apart from the column edge's while it is
programmed. Every earlier bench tied all of vdd together, so none showed
either. Two benches of the column's sign-off now do.

Bench supply (benches/supply.sp) programs five pixels on the column lines,
at codes 1, 8, 32 and 63 with a 3.0 V LED and at code 63 with a 3.5 V LED, in
five 15 us slots from 110 us. The pixels share one supply, vdd_pixel, equal
to the column edge's while they are programmed. After the last slot
vdd_pixel falls by 0.1 V in a 1 us ramp, returns, rises by 0.1 V and returns,
while the column edge and the row drivers stay on vdd. Each LED current is a
2 us average read 5 us after a ramp ends, against the same pixel's current
just before the first ramp. The figure for each case is the change of larger
magnitude over the two signs, with its sign. At ss and sf the corner's supply
is 4.75 V, so the code 63 pixel with the 3.5 V LED there is the headroom case
of section 4.1 of the plan. The bench also prints the source's Vsd with each
current.

Bench offset (benches/offset.sp) programs six pixels, codes 1 and 8 each with
the pixel's supply 25 mV below the column edge's, equal to it and 25 mV
above it. The pixel's supply is offset from the start and held through
programming and display; the precharge buffer's replica and vcas stay on the
edge's vdd. The figure is the copier error (the LED current against the DAC
current in the 1 us before the gate sample) and its shift from the same code
with no offset.

Both benches run at every corner in the column's sign-off. The supply bench
uses ngspice's Sparse solver. With KLU, as the other short benches use, its
runs at ff and sf (70 C) took 822 and 858 s with nine runs side by side,
against 84 to 90 s at the other corners: a copy of the ff deck that wrote its
points as it ran showed the steps held between 0.16 and 5 ns from the supply
ramp on (4.3 us reached after 160 s). With Sparse the ff and sf runs took
122 and 132 s, and every current agreed with KLU's within 0.011 %. The copier,
settling and start-up decks at ff ran as fast with KLU as with Sparse (72
against 80 s, 101 against 109 s, 52 against 93 s, each alone), so they keep
KLU.

A hand copy of the supply deck (tt) wrote the LED currents every step.
Every current has settled within 1 us of a ramp's end, and each returns to
its first reading within 0.01 % after the supply returns, so the 5 us wait
and the 2 us averages read settled values.

## 2. Before any change

Runs of `signoff sim signoff/column.toml supply --corner tt,ss,ff,sf,fs`
(with the Sparse solver) and `signoff sim signoff/column.toml offset
--corner tt,ss,ff,sf,fs` on the design as signed off (extracted pixel, merged
extractions of the drawn DAC and bias, the other edge blocks from their
schematics), 2026-12-24.

LED current change for a 0.1 V change of the pixel's supply after
programming (%, fall / rise):

| Code (LED)   | tt            | ss            | ff            | sf            | fs            |
|--------------|---------------|---------------|---------------|---------------|---------------|
| 1 (3.0 V)    | -1.55 / +1.56 | -1.48 / +1.48 | -1.62 / +1.64 | -1.42 / +1.43 | -1.66 / +1.67 |
| 8 (3.0 V)    | -0.87 / +0.86 | -0.82 / +0.80 | -0.93 / +0.92 | -0.82 / +0.81 | -0.92 / +0.91 |
| 32 (3.0 V)   | -0.74 / +0.62 | -0.78 / +0.61 | -0.72 / +0.63 | -0.69 / +0.59 | -0.78 / +0.65 |
| 63 (3.0 V)   | -3.31 / +1.66 | -3.97 / +2.01 | -2.63 / +1.37 | -3.09 / +1.64 | -3.34 / +1.61 |
| 63 (3.5 V)   | -3.43 / +1.74 | -4.15 / +2.13 | -2.72 / +1.41 | -3.27 / +1.75 | -3.44 / +1.67 |

The source's Vsd before the change, and after the 0.1 V fall (V):

| Code (LED)   | tt            | ss            | ff            | sf            | fs            |
|--------------|---------------|---------------|---------------|---------------|---------------|
| 1 (3.0 V)    | 0.800 / 0.721 | 0.757 / 0.678 | 0.869 / 0.790 | 0.874 / 0.794 | 0.755 / 0.676 |
| 8 (3.0 V)    | 0.717 / 0.638 | 0.679 / 0.600 | 0.777 / 0.698 | 0.781 / 0.701 | 0.678 / 0.599 |
| 32 (3.0 V)   | 0.643 / 0.564 | 0.608 / 0.529 | 0.698 / 0.619 | 0.699 / 0.620 | 0.609 / 0.530 |
| 63 (3.0 V)   | 0.591 / 0.514 | 0.557 / 0.481 | 0.643 / 0.566 | 0.642 / 0.565 | 0.560 / 0.484 |
| 63 (3.5 V)   | 0.587 / 0.510 | 0.552 / 0.476 | 0.639 / 0.562 | 0.634 / 0.557 | 0.557 / 0.481 |

The source's Vdsat from the kit's model, read in a hand copy of the supply
deck at tt and at ss (saving the device's vdsat, vds and vgs), with the
supply as programmed:

| Code | Vdsat tt (V) | Vsd tt (V) | Vdsat ss (V) | Vsd ss (V) |
|------|--------------|------------|--------------|------------|
| 1    | 0.093        | 0.800      | 0.089        | 0.757      |
| 8    | 0.221        | 0.717      | 0.214        | 0.679      |
| 32   | 0.429        | 0.642      | 0.417        | 0.608      |
| 63   | 0.609        | 0.590      | 0.593        | 0.556      |

At code 63 the source already sits below its Vdsat as programmed, at every
corner, and a 0.1 V fall takes another 0.077 to 0.079 V from its Vsd: the
cascode's gate (vcas) comes from the column edge, so vdd_pixel - vcas falls
with the supply, and the cascode's body effect takes about 0.02 V of the
0.1 V. The same copies give the source's Vsg 0.80 to 0.84 mV lower after
the 0.1 V fall at tt and 0.71 to 0.75 mV lower at ss, at every code: the held
gate follows the supply by 99.2 to 99.3 %.

Smaller steps, from `signoff sim signoff/column.toml supply --corner
tt,ss,ff,sf,fs --at dv=0.025` and `--at dv=0.05` (2026-12-24), worst over the
corners of the fall and of the rise (%):

| Code (LED)   | 25 mV fall   | 25 mV rise   | 50 mV fall   | 50 mV rise   |
|--------------|--------------|--------------|--------------|--------------|
| 1 (3.0 V)    | -0.41 (fs)   | +0.42 (fs)   | -0.83 (fs)   | +0.83 (fs)   |
| 8 (3.0 V)    | -0.23 (ff)   | +0.23 (ff)   | -0.46 (ff)   | +0.46 (ff)   |
| 32 (3.0 V)   | -0.18 (fs)   | +0.17 (fs)   | -0.37 (fs)   | +0.33 (fs)   |
| 63 (3.0 V)   | -0.78 (ss)   | +0.65 (ss)   | -1.69 (ss)   | +1.19 (ss)   |
| 63 (3.5 V)   | -0.82 (ss)   | +0.69 (ss)   | -1.78 (ss)   | +1.26 (ss)   |

Codes 1 to 32 move in proportion to the step. Code 63 grows faster than the
step in a fall (-0.82, -1.78 and -4.15 % at ss), as the source goes further
into triode. As built, the pixel holds every code within 1 % for up to
25 mV either way, which the datasheet states as the limit for the chip's
power grid until the redesign.

Copier error with the pixel's supply offset while programming (%):

| Case                       | tt    | ss    | ff    | sf    | fs    |
|----------------------------|-------|-------|-------|-------|-------|
| code 1, supply 25 mV below | -0.79 | -1.15 | -0.26 | -1.36 | -0.27 |
| code 1, supply equal       | +1.01 | +0.66 | +1.70 | +0.75 | +1.37 |
| code 1, supply 25 mV above | +2.38 | +2.02 | +3.23 | +2.42 | +2.52 |
| code 1, shift, 25 mV below | -1.80 | -1.81 | -1.96 | -2.11 | -1.64 |
| code 1, shift, 25 mV above | +1.36 | +1.36 | +1.54 | +1.67 | +1.15 |
| code 8, supply 25 mV below | +0.47 | +0.29 | +0.80 | +0.36 | +0.61 |
| code 8, supply equal       | +0.48 | +0.30 | +0.77 | +0.37 | +0.61 |
| code 8, supply 25 mV above | +0.49 | +0.31 | +0.79 | +0.38 | +0.64 |
| code 8, shift, 25 mV below | -0.01 | -0.01 | +0.03 | -0.01 | -0.00 |
| code 8, shift, 25 mV above | +0.01 | +0.01 | +0.02 | +0.01 | +0.03 |

The precharge lands about 22 mV above the sampled level with the supply
25 mV low (21.6 to 22.5 mV over the corners), and about 25 mV below it with
the supply 25 mV high, against -1.1 to -1.4 mV with no offset: the replica
sits on the edge's supply, so the precharge carries the whole offset. Code 8
settles within 0.03 % of its figure without the offset; code 1 does not.

## 3. Reading

- The supply change misses its 1 % at codes 1 and 63. Code 63 is the
  source's saturation margin: it is programmed at the edge of triode and
  loses Vsd with the supply. Codes 1 and 8 are mostly the gate: a 0.7 to
  0.8 mV loss of Vsg at gm/I of about 15 /V (code 1) and 10 /V (code 8).
  The rest of code 1 is the source's output conductance at 0.08 V less Vsd.
- The offset row (within 3 %) is met at every corner, since code 1's copier
  error without the offset lies at +0.7 to +1.7 % here and the offset takes
  1.6 to 2.1 % from it. The aim (code 1 within 1 % of its figure without the
  offset) is missed, since the shift is 1.6 to 2.1 %.

## 4. First trials of the levers

Two trials ran on hand copies of the supply and offset decks, with the
extracted pixel's netlist edited in the copy. Nothing of them is drawn or
committed to the pixel.

Trial 1, the cascode's gate sampled in the pixel: a 5 V PMOS switch (W 0.42
um, L 0.5 um, gate on prog_col_b) joins vcas to a node vcasl that drives the
cascode's gate, with an ideal 20 fF capacitor from vcasl to the pixel's
supply. While the row is programmed vcasl equals vcas; after prog_col_b
rises it holds its voltage against the pixel's own supply.

Trial 2, as trial 1, and the gate's 1.69 fF of wiring to the substrate
moved to the pixel's supply in the netlist, as a stand-in for gate wiring
shielded from the substrate by the supply (an n-well or a plate under it).

LED current change for a 0.1 V change of the pixel's supply (%, fall /
rise), supply bench:

| Code (LED) | As built, tt  | Trial 1, tt   | Trial 2, tt   | As built, ss  | Trial 1, ss   | Trial 2, ss   |
|------------|---------------|---------------|---------------|---------------|---------------|---------------|
| 1 (3.0 V)  | -1.55 / +1.56 | -1.17 / +1.18 | -0.62 / +0.62 | -1.48 / +1.48 | -1.09 / +1.10 | -0.57 / +0.57 |
| 8 (3.0 V)  | -0.87 / +0.86 | -0.59 / +0.59 | -0.31 / +0.31 | -0.82 / +0.80 | -0.53 / +0.53 | -0.28 / +0.28 |
| 32 (3.0 V) | -0.74 / +0.62 | -0.28 / +0.28 | -0.15 / +0.15 | -0.78 / +0.61 | -0.26 / +0.26 | -0.14 / +0.14 |
| 63 (3.0 V) | -3.31 / +1.66 | -0.25 / +0.25 | -0.18 / +0.17 | -3.97 / +2.01 | -0.26 / +0.26 | -0.19 / +0.19 |
| 63 (3.5 V) | -3.43 / +1.74 | -0.28 / +0.28 | -0.21 / +0.20 | -4.15 / +2.13 | -0.32 / +0.30 | -0.25 / +0.23 |

The sampled cascode gate removes code 63's loss of Vsd, and what is left is
the gate's share, which falls by about half when the gate's wiring no
longer sees the substrate. Trial 2 meets the 1 % row at every code at tt and
ss; the aim of 0.3 % is still missed at codes 1 and 8.

With trial 1 the offset deck's copier errors without an offset moved by
-0.003 % (code 1) and -0.03 % (code 8) at tt, -0.02 % and -0.04 % at ss,
and -0.03 % and +0.04 % at ff: the switch's charge on vcasl as prog_col_b rises
shifts the source's Vsd by a little. The offset's shift of code 1 stays
-1.80 % (tt) to -1.90 % (ff) for 25 mV below, since the precharge, not the
hold, carries it.

Trial 3 follows the review's R1 and R2, on the review's edited decks at ss
and sf: the source widened to W 2 um at L 4 um, the cascode's gate sampled
by one W 0.42 um switch on prog_gate_b (3b) or by a W 0.84 um switch on
prog_gate_b with a W 0.42 um dummy on prog_dummy (3a), held by the 5 V PMOS
gate capacitor (W 2.6 um, L 2.6 um), and the gate's 1.69 fF to the
substrate moved to vdd as in trial 2. The figures are the supply bench's
change for 0.1 V and the copier bench's errors (%), against the pixel as
built (copier errors as built from the review's runs of the same decks).

| Figure                  | As built, ss | As built, sf | 3a, ss | 3a, sf | 3b, ss | 3b, sf |
|-------------------------|--------------|--------------|--------|--------|--------|--------|
| supply change, code 1   | +1.48        | +1.43        | +0.66  | +0.63  | +0.65  | +0.61  |
| supply change, code 8   | -0.82        | -0.82        | +0.40  | +0.40  | +0.39  | +0.39  |
| supply change, code 32  | -0.78        | -0.69        | -0.21  | -0.21  | +0.20  | -0.20  |
| supply change, code 63  | -3.97        | -3.09        | -0.16  | -0.16  | -0.15  | -0.15  |
| the same, 3.5 V LED     | -4.15        | -3.27        | -0.17  | -0.18  | -0.16  | -0.17  |
| copier error, code 1    | +0.93        | +1.06        | +1.15  | +1.49  | +0.90  | +1.31  |
| copier error, code 8    | +0.41        | +0.50        | +0.75  | +0.84  | +0.52  | +0.69  |
| copier error, code 63   | +0.18        | +0.18        | +0.38  | +0.40  | +0.15  | +0.18  |

The single switch on prog_gate_b (3b) leaves code 63's copier error where
it was and meets the 1 % supply row at every code at ss and sf. The wider
source costs up to 0.25 % of code 1's copier error at sf and 0.2 % at code
8. The source's Vsd at code 63 with the 3.5 V LED is 0.52 V at ss and
0.60 V at sf in 3b; by square law its Vdsat there is about 0.42 and 0.47 V,
which was not read from the model. Trial 3 was not reviewed, ran at two
corners only, and still takes the shield as a netlist edit.

## 5. Not done yet

The offset bench programs its rows without the other rows' latch writes
at the edges of the write window and reads each LED at 3.0 V only, so its
copier errors are not taken at the worst timing and forward voltage that the
datasheet allows, as the copier bench's are. Its shifts from no offset are
the offset's own share; the copier bench with the pixel's supply offset is
not built.

The redesign is not built: the sampled cascode gate needs a switch and a
capacitor of about 20 fF in the pixel (a 5 V PMOS gate of about 2.6 um by
2.6 um, by hand from the kit's 5 V oxide, held in inversion at about 1.9 V),
the gate's wiring must be kept off the substrate, and the precharge is not
yet referred to the programmed row's supply, nor code 1 given a longer
slot. Any change to the pixel's circuit is to be reviewed before it is
built. The trials ran at tt and ss only, and with an ideal capacitor. The
rows stay on signoff/pending with the figures of section 2.

The change was reviewed before it is built (design review, section 5.1).
With the capacitor drawn as a 5 V PMOS gate the supply figures hold (code
63 within -0.34 % at ss and sf), but the review found it not yet sound to
build: the source stays below its Vdsat at code 63 (R1), so it needs a
lower Vdsat there, for example a wider source; prog_col_b leaves a pedestal
of up to 44 mV on vcasl, which moves code 63's copier error by up to
-1.7 % (R2), so the sample belongs on prog_gate_b with a dummy; and the
gate's shield from the substrate must be drawn and extracted (R3). The next
proposal takes these and is reviewed again before it is built. Section 4.1's
headroom at code 63 is redone in the design review for the pixel as built,
not yet for the change.

What the figures of section 2 say of the levers, by hand from them and not
simulated:

- With vdd_pixel - vcas held, the source keeps its Vsd, which would remove
  the part of code 63's change that comes from its Vsd; what the gate
  leaves at code 63 is 0.8 mV at a gm/I of about 3.3 /V, about 0.3 %.
- Code 1 would still lose 0.8 mV of Vsg, about 1.2 % at a gm/I of about
  15 /V, over its 1 %. A 0.5 % share at code 1 asks for the gate to follow
  by better than about 99.65 %: under about 1.5 fF of the gate's
  capacitance to nodes other than the pixel's supply, against about 3.5 fF
  today, or a larger storage capacitance.
