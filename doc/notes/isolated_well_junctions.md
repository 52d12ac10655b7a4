# Isolated-well junctions of the DAC and bias cascodes

## 1. Design

Every NMOS cascode of the DAC and of the bias has its body tied to its own
source, which needs a p-well of its own inside a deep n-well. The bodies stay
on their sources, because with the bodies on vss the col current rose 3 % as
col moved from 2.3 V to 4.6 V (note "DAC cascodes: impact ionization and drifting off branches"). The deep n-wells are
tied to vdd. Each p-well then forms a junction from the cascode's source to
vdd, and each deep n-well a junction from vss to vdd.

The planned wells are given in the following table. A p-well holds one
cascode at a finger pitch of 1.6 um, with 1.5 um on every side for its tap
and its spacing to the n-well ring, and is 4.2 um tall. The DAC's 24 p-wells
lie in one deep n-well in four rows (main, main dump, replica, replica dump)
with 2 um n-well strips between wells and around the edge. The three bias
p-wells lie in a second deep n-well in one row. The check of section 3
carries the same table.

| Junction              | Node (anode)                 | Size (um)       | Area (um^2) | Perimeter (um) |
|-----------------------|------------------------------|-----------------|-------------|----------------|
| DAC bit 0, each of 4  | col0, dump0, rcol0, rdump0   | 4.89 x 4.20     | 20.54       | 18.18          |
| DAC bit 1, each of 4  | col1, dump1, rcol1, rdump1   | 6.49 x 4.20     | 27.26       | 21.38          |
| DAC bit 2, each of 4  | col2, dump2, rcol2, rdump2   | 9.69 x 4.20     | 40.70       | 27.78          |
| DAC bit 3, each of 4  | col3, dump3, rcol3, rdump3   | 16.09 x 4.20    | 67.58       | 40.58          |
| DAC bit 4, each of 4  | col4, dump4, rcol4, rdump4   | 28.89 x 4.20    | 121.34      | 66.18          |
| DAC bit 5, each of 4  | col5, dump5, rcol5, rdump5   | 54.49 x 4.20    | 228.86      | 117.38         |
| bias M1 and M10       | diode, vsink                 | 54.49 x 4.20    | 228.86      | 117.38         |
| bias M12              | prefsink                     | 28.89 x 4.20    | 121.34      | 66.18          |
| DAC deep n-well       | vss                          | 134.54 x 26.80  | 3605.67     | 322.68         |
| bias deep n-well      | vss                          | 145.87 x 8.20   | 1196.13     | 308.14         |

## 2. Failure under the sign-off's models

With these junctions drawn in the schematics as the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn and diode_ps2dn, every transient
bench that was tried stopped within the first 13 ns with "Timestep too
small" (copier at ff and sf, monitor at ff and sf, start-up at ss and fs).
signoff maps a kit diode in a netlist onto the combined library's
subcircuit of the same name, whose card gives rs = 900e-12 with the area in
um^2. ngspice divides rs by the instance's area. The kit's own ngspice cards
(libs.tech/ngspice/parasitics) give the same junctions rs = 900.

One bit 0 p-well junction alone shows the cause. It hangs from a node with
1 GOhm to ground onto a supply that ramps to 5 V in 1 us, at tt and 27 C,
once on each card. Its corner multipliers on the kit's card are tied to the
combined library's junction parameters, so the two cards differ in rs
alone at tt (and in breakdown voltage at the other corners). The figures are given in the following table,
from the model card alone, with `ngspice -b wells/junction_combined.sp` and
`ngspice -b wells/junction_kit.sp`. The series resistance is ngspice's own
rs over the instance's area.

| Card                      | rs            | Series resistance (Ohm) | 10 us transient                     |
|---------------------------|---------------|-------------------------|-------------------------------------|
| combined library          | 900e-12       | 4.38e-11                | stops at 0.059 us, timestep too small |
| kit's ngspice card        | 900           | 43.8                    | completes                           |

The combined card's series conductance of 2.3e10 S lies some 25 decades
above gmin, beyond what the matrix can resolve, which is taken to be why the
run stops once the node is no longer held by a low impedance. The same
junction on the kit's card runs through. The junctions therefore cannot
stand in the committed schematics while the sign-off loads the combined
cards.

## 3. Own check

`make wells` (wells/wells.tcl, outside CI) stands in for the junctions in
the sign-off. For each of the copier, monitor, settling and start-up benches
at tt, ss, ff, sf and fs, it runs
`signoff sim signoff/column.toml BENCH --corner CORNER --samples 0 -j 1`,
which gives the figures without the junctions and writes the deck. It then
reruns that deck in ngspice with the sign-off's start-up file, with the
junctions of section 1 added to copies of the DAC's and bias's netlists
(build/wells/) on the kit's ngspice cards. The area and perimeter
multipliers of those cards are set from the combined library's
sw_pw_dnw_cj, sw_func_pw_dnw_cj, sw_dnw_sub_cj and sw_func_dnw_sub_cj, so
that their capacitances follow the corner exactly as the combined cards'
would. Both runs go through benches/figures.tcl, and every figure is
printed with and without the junctions and their difference. The check
fails when a run fails or a figure is missing on either side. It judges no
row.

The main figures of the last run are given in the following table. The
run was `make wells` on 2026-12-22, and every one of its 20 runs completed
with the junctions. The copier, monitor and settling figures come from the
extracted pixel and the schematic column edge, and the start-up figures from
the schematics of the bias and the DAC. The monitor bench runs at 70 C at
every corner, as its row is held there. The full list, with every monitor
point and the start-up peaks, is printed by the run.

| Bench    | Corner | Figure                        | Without junctions | With junctions | Difference |
|----------|--------|-------------------------------|-------------------|----------------|------------|
| copier   | tt     | copier error, code 8 (%)      | 0.3932            | 0.3925         | -0.0007    |
| copier   | tt     | copier error, code 63 (%)     | 0.1762            | 0.1757         | -0.0005    |
| copier   | ss     | copier error, code 8 (%)      | 0.2052            | 0.2052         | 0.0000     |
| copier   | ss     | copier error, code 63 (%)     | -0.2864           | -0.2859        | +0.0005    |
| copier   | ff     | copier error, code 8 (%)      | 0.6717            | 0.6717         | 0.0000     |
| copier   | ff     | copier error, code 63 (%)     | 0.2671            | 0.2671         | 0.0000     |
| copier   | sf     | copier error, code 8 (%)      | 0.2505            | 0.2505         | 0.0000     |
| copier   | sf     | copier error, code 63 (%)     | -0.3121           | -0.3121        | 0.0000     |
| copier   | fs     | copier error, code 8 (%)      | 0.5526            | 0.5620         | +0.0094    |
| copier   | fs     | copier error, code 63 (%)     | 0.2621            | 0.2606         | -0.0015    |
| monitor  | tt     | worst monitor error (%)       | -0.0757           | -0.0753        | +0.0003    |
| monitor  | ss     | worst monitor error (%)       | -0.0638           | -0.0634        | +0.0003    |
| monitor  | ff     | worst monitor error (%)       | -0.1739           | -0.1731        | +0.0008    |
| monitor  | sf     | worst monitor error (%)       | -0.3634           | -0.3626        | +0.0008    |
| monitor  | fs     | worst monitor error (%)       | -0.0567           | -0.0567        | 0.0000     |
| settling | tt     | code 8 error after 15 us (%)  | 0.3813            | 0.6265         | +0.2453    |
| settling | ss     | code 8 error after 15 us (%)  | 0.3498            | 0.6279         | +0.2780    |
| settling | ff     | code 8 error after 15 us (%)  | 0.4189            | 0.6408         | +0.2219    |
| settling | sf     | code 8 error after 15 us (%)  | 0.4128            | 0.6083         | +0.1956    |
| settling | fs     | code 8 error after 15 us (%)  | 0.3683            | 0.6611         | +0.2928    |
| startup  | tt     | start-up settling (us)        | 39.22             | 40.18          | +0.96      |
| startup  | ss     | start-up settling (us)        | 43.21             | 43.17          | -0.04      |
| startup  | ff     | start-up settling (us)        | 31.44             | 35.16          | +3.72      |
| startup  | sf     | start-up settling (us)        | 30.27             | 30.26          | -0.01      |
| startup  | fs     | start-up settling (us)        | 44.58             | 43.97          | -0.61      |

The junctions move the copier errors by at most 0.01 % (fs, code 8) and the
monitor errors by at most 0.001 % at any point. The code 8 error after a
15 us row rises by 0.20 to 0.29 % at every corner, which is most likely the
junctions' capacitance on the cascode sources, charged and discharged as
the bits switch between col and the dumps. It stays within the row's 2 %.
The start-up settling moves by -0.6 to +3.7 us (ff), still within 100 us.

## 4. Start-up with the junctions

Before the start-up bench was changed, its runs with the junctions stopped
at 4.82 us (ss) and 5.15 us (fs) of the 1 ms supply ramp, with "Timestep
too small" at the bias's node diode. The bench then fed iref from an ideal
1 uA source, whose compliance has no limit. While vdd is a few tens of mV,
that current has nowhere to go but the mirror gates, and it lifts iref
0.45 V above its own supply. The bias's node diode follows until its p-well
junction to vdd is 0.29 V forward.

The 1 ms half of that deck was rerun by hand to 20 us with one change at a
time, at ss and fs. Each run was a copy of the deck that `make wells`
wrote (build/wells/runs/startup_CORNER/junctions/run.sp) with the ideal
source put back, and simulates the bias and the DAC from their schematics.
The results are given in the following table.

| Change                                              | ss                  | fs                  |
|-----------------------------------------------------|---------------------|---------------------|
| none                                                | stops at 4.816 us   | stops at 5.148 us   |
| gear integration                                    | stops at 4.816 us   | stops at 5.148 us   |
| maximum time step 1 ns                              | stops at 4.816 us   | stops at 5.148 us   |
| gmin 1e-12 in place of 1e-15                        | stops at 4.816 us   | stops at 5.148 us   |
| kit's card without series resistance                | stops at 4.816 us   | stops at 5.148 us   |
| copy of the kit's card with fc = fcs = 0.9          | completes           | completes           |
| junction on node diode left out                     | completes           | not run             |
| iref with 0.2 V compliance to its supply            | completes           | completes           |

Every stop comes as the junction on node diode reaches 0.290 V forward.
Neither the time step, the integration method, gmin nor the series
resistance moves it, while moving the card's forward-bias capacitance limit
(fc, fcs) does. The stop is therefore a numerical weakness of the card at
its forward-bias capacitance limit, which only the bench's ideal source
reaches. Left free without that junction, node diode rose 1.13 V above vdd,
which no real reference could cause.

A real reference cannot drive its output above its own supply, so the
start-up bench now feeds iref from 1 uA with a 0.2 V compliance to its own
supply, which ramps with vdd (i = 1 uA tanh(v(nref, iref) / 0.2 V) for
v(nref, iref) > 0). In the same hand runs, taken to 1.6 ms with that
source, the junction on node diode is at most 0.099 V forward (ss, 109 us)
and 0.089 V forward (fs, 104 us), and iref never rises above its supply.
The bias needs no change, because it drives no p-well junction forward
from a real reference.

The sign-off's start-up figures before and after the change are given in
the following table, from the schematic, with
`signoff sim signoff/column.toml startup --corner tt,ss,ff,sf,fs`. Every
value stays within the row bias_startup (at most 100 us).

| Corner | Settling, ideal iref (us) | Settling, iref with compliance (us) | 1 ms ramp peak, ideal iref (uA) | 1 ms ramp peak, iref with compliance (uA) |
|--------|---------------------------|-------------------------------------|---------------------------------|-------------------------------------------|
| tt     | 38.89                     | 39.22                               | 8.58                            | 1.97                                      |
| ss     | 43.18                     | 43.21                               | 5.59                            | 1.97                                      |
| ff     | 31.46                     | 31.44                               | 10.82                           | 2.91                                      |
| sf     | 30.24                     | 30.27                               | 16.07                           | 9.04                                      |
| fs     | 44.36                     | 44.58                               | 1.96                            | 1.96                                      |

The other benches still feed iref from an ideal source, ramped in 1 us
with their supplies, and none of them stopped with the junctions.

## 5. Open

The junctions are not in the committed schematics, and the item
isolated_wells stays open as a tool row. It can close once the sign-off
simulates the kit's junctions with a finite series resistance, when they
go into the DAC's and bias's schematics.
