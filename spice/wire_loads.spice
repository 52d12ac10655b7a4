* ---------------------------------------------------------------------------
* wire_loads.spice    estimated wire loads outside the drawn pixels
* ---------------------------------------------------------------------------
* The drawn pixel carries its own share of every column and row line, so
* its extraction holds the lines over the array. What stays here is the
* undrawn run from the column edge to row 0, about 40 um on metal 2 at
* 0.15 fF/um to the substrate and neighbours.

.subckt column_lines vss col vcas data data_b monl
ccol    col    vss 6f
cvcas   vcas   vss 6f
cdata   data   vss 6f
cdata_b data_b vss 6f
cmonl   monl   vss 6f
.ends column_lines
