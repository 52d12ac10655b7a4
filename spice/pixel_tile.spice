* ---------------------------------------------------------------------------
* pixel_tile.spice    two columns of four pixels on shared lines
* ---------------------------------------------------------------------------
* The pixel comes from its xschem schematic. Row lines are shared by the two
* columns of a row, and vdd and vss by the whole tile.

.subckt pixel_tile vdd vss col0 vcas0 data0 data_b0 monl0 col1 vcas1 data1
+ data_b1 monl1 prog_gate_b0 prog_dummy0 prog_col_b0 write0 mon_sel_b0
+ prog_gate_b1 prog_dummy1 prog_col_b1 write1 mon_sel_b1 prog_gate_b2
+ prog_dummy2 prog_col_b2 write2 mon_sel_b2 prog_gate_b3 prog_dummy3
+ prog_col_b3 write3 mon_sel_b3 led_col0_row0 led_col1_row0 led_col0_row1
+ led_col1_row1 led_col0_row2 led_col1_row2 led_col0_row3 led_col1_row3

* row 0
xpixel_col0_row0 vdd vss col0 vcas0 data0 data_b0 monl0 led_col0_row0
+ prog_gate_b0 prog_dummy0 prog_col_b0 write0 mon_sel_b0 pixel
xpixel_col1_row0 vdd vss col1 vcas1 data1 data_b1 monl1 led_col1_row0
+ prog_gate_b0 prog_dummy0 prog_col_b0 write0 mon_sel_b0 pixel

* row 1
xpixel_col0_row1 vdd vss col0 vcas0 data0 data_b0 monl0 led_col0_row1
+ prog_gate_b1 prog_dummy1 prog_col_b1 write1 mon_sel_b1 pixel
xpixel_col1_row1 vdd vss col1 vcas1 data1 data_b1 monl1 led_col1_row1
+ prog_gate_b1 prog_dummy1 prog_col_b1 write1 mon_sel_b1 pixel

* row 2
xpixel_col0_row2 vdd vss col0 vcas0 data0 data_b0 monl0 led_col0_row2
+ prog_gate_b2 prog_dummy2 prog_col_b2 write2 mon_sel_b2 pixel
xpixel_col1_row2 vdd vss col1 vcas1 data1 data_b1 monl1 led_col1_row2
+ prog_gate_b2 prog_dummy2 prog_col_b2 write2 mon_sel_b2 pixel

* row 3
xpixel_col0_row3 vdd vss col0 vcas0 data0 data_b0 monl0 led_col0_row3
+ prog_gate_b3 prog_dummy3 prog_col_b3 write3 mon_sel_b3 pixel
xpixel_col1_row3 vdd vss col1 vcas1 data1 data_b1 monl1 led_col1_row3
+ prog_gate_b3 prog_dummy3 prog_col_b3 write3 mon_sel_b3 pixel
.ends pixel_tile
