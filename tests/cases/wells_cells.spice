* ---------------------------------------------------------------------------
* wells_cells.spice    two small cells for the junction edits
* ---------------------------------------------------------------------------

.subckt bias vdd vss iref nbias
XM1 iref iref diode diode sky130_fd_pr__nfet_g5v0d10v5 L=1.2 W=1.2 nf=1
XM2 diode nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=4 nf=1
.ends bias

.subckt level_shifter vdd vddl vss in out out_b
XM1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends level_shifter
