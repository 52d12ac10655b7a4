* ---------------------------------------------------------------------------
* wire_loads.spice    estimated wire loads outside the drawn cells
* ---------------------------------------------------------------------------
* The drawn pixel carries its own share of every column and row line, and
* the drawn DAC and bias carry their own nets. What stays here is estimated
* at 0.15 fF/um of metal 2 to the substrate and neighbours. The edge blocks
* stack from the bottom as bias (226 um), DAC (539 um) and then the undrawn
* rest of the edge, whose run to row 0 is taken as 40 um.

* column lines: col from the DAC's top edge, vcas from the bias's top edge
* across the DAC, the others from the undrawn blocks
.subckt column_lines vss col vcas data data_b monl
ccol    col    vss 6f
cvcas   vcas   vss 87f
cdata   data   vss 6f
cdata_b data_b vss 6f
cmonl   monl   vss 6f
.ends column_lines

* ntail from the bias's top edge across the DAC to the precharge buffer and
* the conveyor, which the DAC draws only as a free track
.subckt edge_lines vss ntail
cntail  ntail  vss 81f
.ends edge_lines
