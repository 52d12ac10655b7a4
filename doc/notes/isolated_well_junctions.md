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
p-wells lie in a second deep n-well in one row.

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

## 2. Failure

With these junctions drawn in the schematics as the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn and diode_ps2dn, every transient
bench that was tried stopped within the first 13 ns with "Timestep too
small" (copier at ff and sf, monitor at ff and sf, start-up at ss and fs). The combined library that the
sign-off loads gives both junctions rs = 900e-12, which ngspice divides by
the area in um^2, so the bit 0 well has a series resistance of 4.4e-11 Ohm.
In the copier deck at sf, the same model card with the resistance set to
zero or to 900 runs, and with 900e-12 it stops in the same way.

The kit's own ngspice library (libs.tech/ngspice/parasitics) gives the same
junctions rs = 900. The configuration cannot select those model cards,
because signoff maps a kit diode in a netlist onto the combined library's
subcircuit of the same name.

## 3. Effect, outside the sign-off

The benches were rerun by hand outside the sign-off, on the decks that
`signoff sim` wrote, with the diodes calling the model cards of
libs.tech/ngspice/parasitics. Their corner multipliers were tied to the
combined library's junction parameters (sw_pw_dnw_cj and sw_dnw_sub_cj).
Every figure below comes from the extracted pixel and the schematic column
edge. The results are given in the following table.

| Bench, corner | Figure                    | Without junctions | With junctions |
|---------------|---------------------------|-------------------|----------------|
| copier, ff    | error at code 8 (%)       | 0.6717            | 0.6717         |
| copier, ff    | error at code 63 (%)      | 0.2671            | 0.2671         |
| copier, sf    | error at code 8 (%)       | 0.2505            | 0.2505         |
| copier, sf    | error at code 63 (%)      | -0.3121           | -0.3121        |
| monitor, ff   | worst reading error (%)   | -0.1739           | -0.1731        |
| monitor, sf   | worst reading error (%)   | -0.3634           | -0.3626        |
| startup, ss   | settling time (us)        | 43.2              | not converged  |
| startup, fs   | settling time (us)        | 44.4              | not converged  |

The junctions move the copier and monitor figures by less than 0.001 % at
70 C. The start-up runs stop at 4.8 us (ss) and 5.1 us (fs) of the 1 ms
supply ramp, at the source of the bias's reference cascode (node diode).
There the 1 uA from iref has no path while vdd is a few tens of mV, and the
p-well junction to vdd is forward-biased. Whether the bias starts with the
junctions in place is therefore not shown.

## 4. Open

The junctions are not in the committed schematics, and the item
isolated_wells stays open. It can close once the sign-off simulates the kit's
junction with a finite series resistance and the start-up bench converges
with it at every corner.
