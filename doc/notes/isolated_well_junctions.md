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

## 5. The drawn DAC and bias

Sections 1 to 4 were written on the schematics, with the wells as planned.
Since the DAC and the bias were drawn (design note "Layout of the DAC and
the bias"), every bench simulates their extractions, and the wells are
those drawn. The DAC's 24 p-wells range from 5.76 um^2 (bit 0) to
88.98 um^2 (bit 5) in one deep n-well of 1236 um^2; the bias's three are
148.4 um^2 (M1 and M10) and 43.0 um^2 (M12) in a deep n-well of 450 um^2.

The sign-off's extraction (Magic) writes each p-well's junction as
capacitance from its cascode's source to vdd and the deep n-well's as
capacitance from vdd to vss, with no junction device. The junctions'
capacitance therefore reaches every bench, which is what moved the code 8
settling of section 3, but their leakage reaches none. A schematic that
carries the kit's junction devices does not match the drawn block in LVS
("model__parasitic__diode_ps2dn: 0 in the layout, 1 in the schematic", in a
probe of two wells), and the combined library's cards would still stop the
transients.

`make wells` now adds only the junctions' leakage. It reads the areas that
the layout scripts write beside their GDS (build/layout/current_dac.wells
and bias.wells), adds a junction for each well to the merged extraction of
`make pex`, and sets the kit's ngspice cards' capacitance multipliers to 0,
since the extraction already holds the capacitance.

## 6. Runs on the drawn blocks

`make wells` was started on 2026-12-23 on the drawn DAC and bias (merged
extractions of `make pex`, extracted pixel, the rest of the edge from its
schematics), while a CI run shared the machine. It was stopped after
27 minutes, when its first three monitor runs had not ended, so that the CI
run could finish. Its one-bench mode (`tclsh wells/wells.tcl one BENCH
CORNER`) was then run four at a time for the start-up and settling benches
at every corner and the copier bench at tt. On 2026-12-24 the same mode ran
the copier bench at ss, ff, sf and fs and the monitor bench at every
corner, the monitor bench by then with the Sparse solver (design note
"Column bench run time"). Every bench has now been run with the junctions
on the drawn blocks at every corner. The following table gives the figures
without and with the junctions' leakage; of the monitor bench it gives the
worst of the nine readings and of the six display points, and no single
reading moved by more than 0.001 %.

| Bench    | Corner | Figure                        | Without junctions | With junctions | Difference |
|----------|--------|-------------------------------|-------------------|----------------|------------|
| copier   | tt     | copier error, code 8 (%)      | 0.6268            | 0.6268         | 0.0000     |
| copier   | tt     | copier error, code 63 (%)     | 0.2657            | 0.2657         | 0.0000     |
| copier   | tt     | copier error, code 1 (%)      | 1.2882            | 1.2882         | 0.0000     |
| settling | tt     | code 8 error after 15 us (%)  | 0.1581            | 0.1581         | 0.0000     |
| settling | ss     | code 8 error after 15 us (%)  | 0.1436            | 0.1436         | 0.0000     |
| settling | ff     | code 8 error after 15 us (%)  | 0.1786            | 0.1484         | -0.0302    |
| settling | sf     | code 8 error after 15 us (%)  | 0.1682            | 0.1694         | +0.0012    |
| settling | fs     | code 8 error after 15 us (%)  | 0.1647            | 0.1599         | -0.0048    |
| startup  | tt     | start-up settling (us)        | 51.38             | 51.38          | -0.002     |
| startup  | ss     | start-up settling (us)        | 55.69             | 55.69          | 0.000      |
| startup  | ff     | start-up settling (us)        | 46.63             | 46.54          | -0.09      |
| startup  | sf     | start-up settling (us)        | 46.91             | 46.91          | 0.000      |
| startup  | fs     | start-up settling (us)        | 55.33             | 55.33          | 0.000      |
| copier   | ss     | copier error, code 8 (%)      | 0.4114            | 0.4118         | +0.0004    |
| copier   | ss     | copier error, code 63 (%)     | 0.1795            | 0.1800         | +0.0005    |
| copier   | ss     | copier error, code 1 (%)      | 0.9336            | 0.9342         | +0.0006    |
| copier   | ff     | copier error, code 8 (%)      | 0.9544            | 0.9552         | +0.0008    |
| copier   | ff     | copier error, code 63 (%)     | 0.3612            | 0.3607         | -0.0005    |
| copier   | ff     | copier error, code 1 (%)      | 1.9336            | 1.9333         | -0.0003    |
| copier   | sf     | copier error, code 8 (%)      | 0.4956            | 0.4944         | -0.0012    |
| copier   | sf     | copier error, code 63 (%)     | 0.1829            | 0.1829         | 0.0000     |
| copier   | sf     | copier error, code 1 (%)      | 1.0604            | 1.0354         | -0.0250    |
| copier   | fs     | copier error, code 8 (%)      | 0.7689            | 0.7693         | +0.0004    |
| copier   | fs     | copier error, code 63 (%)     | 0.3457            | 0.3457         | 0.0000     |
| copier   | fs     | copier error, code 1 (%)      | 1.6368            | 1.6371         | +0.0003    |
| monitor  | tt     | worst reading error (%)       | -0.0750           | -0.0751        | -0.0001    |
| monitor  | tt     | worst display error (%)       | -0.3707           | -0.3707        | 0.0000     |
| monitor  | ss     | worst reading error (%)       | -0.0645           | -0.0645        | 0.0000     |
| monitor  | ss     | worst display error (%)       | -0.2947           | -0.2947        | 0.0000     |
| monitor  | ff     | worst reading error (%)       | -0.1771           | -0.1767        | +0.0004    |
| monitor  | ff     | worst display error (%)       | -0.5322           | -0.5322        | 0.0000     |
| monitor  | sf     | worst reading error (%)       | -0.3691           | -0.3691        | 0.0000     |
| monitor  | sf     | worst display error (%)       | -0.6843           | -0.6843        | 0.0000     |
| monitor  | fs     | worst reading error (%)       | -0.0568           | -0.0568        | 0.0000     |
| monitor  | fs     | worst display error (%)       | -0.3038           | -0.3038        | 0.0000     |

At 27 C and below (the copier, settling and start-up benches at tt, ss and
fs) the leakage moves no error by more than 0.005 % and the start-up by at
most 0.002 us. At 70 C (ff and sf, and the monitor bench, which runs every
corner at 70 C) it moves the code 8 settling by at most 0.03 %, the copier
error at code 1 by 0.025 % (sf), the monitor's readings by at most 0.001 %
and the start-up by 0.09 us. The settling figures are less than half of
section 3's, since the pull-ups now stop a switched-off bit at once (design
note "Column-to-column spread and DAC recovery"), and the junctions'
capacitance is now in both columns, because the extraction holds it. The
start-up figures are those of the extracted blocks, whose ss and fs
settling of 55.3 to 55.7 us stays within the row's 100 us.

## 7. Open

The item isolated_wells stays open as a tool row. It can close once the
sign-off's extraction writes the wells' junctions as devices that its
models simulate.
