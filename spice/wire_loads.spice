* ---------------------------------------------------------------------------
* wire_loads.spice    estimated wire loads of the column
* ---------------------------------------------------------------------------
* Estimates for a 16-pixel column 400 um long (25 um pixel pitch) on metal 2,
* at 0.15 fF/um to the substrate and neighbours. They give way to extracted
* values once the pixel tile is drawn.

* ---------------------------------------------------------------------------
* Column lines, the whole column
* ---------------------------------------------------------------------------

.subckt column_lines vss col vcas data data_b monl
ccol col vss 60f
cvcas vcas vss 60f
cdata data vss 60f
cdata_b data_b vss 60f
cmonl monl vss 60f
.ends column_lines

* ---------------------------------------------------------------------------
* Row lines, one column's share of a row
* ---------------------------------------------------------------------------

.subckt row_lines vss prog_gate_b prog_dummy prog_col_b write mon_sel_b
cgate prog_gate_b vss 5f
cdummy prog_dummy vss 5f
ccol prog_col_b vss 5f
cwrite write vss 5f
csel mon_sel_b vss 5f
.ends row_lines
