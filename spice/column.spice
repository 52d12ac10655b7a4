* ---------------------------------------------------------------------------
* column.spice    sixteen-pixel column and its edge circuits
* ---------------------------------------------------------------------------
* Leaf cells (pixel, current_dac, bias, precharge, level_shifter,
* monitor_conveyor) come from their xschem schematics or, where drawn, their
* extracted layouts. Wire loads are in wire_loads.spice.

.include wire_loads.spice

* ---------------------------------------------------------------------------
* Column edge
* ---------------------------------------------------------------------------
* The DAC output is its own port so that a testbench can place an ammeter
* between it and col. The column joins the two.

.subckt column_edge vdd vddl vss iref code0 code1 code2 code3 code4 code5
+ pre pwm test vtest mon dac_out col vcas data data_b monl

* bias and DAC
xbias vdd vss iref nbias ncasc ntail vcas bias
xdac vdd vddl vss code0 code1 code2 code3 code4 code5 nbias ncasc dac_out rep current_dac
xedge_lines vss ntail edge_lines

* level shifters
xshift_pre vdd vddl vss pre pre_h pre_hb level_shifter
xshift_pwm vdd vddl vss pwm data data_b level_shifter
xshift_test vdd vddl vss test test_h test_hb level_shifter

* precharge buffer in unity gain
xprecharge vdd vss vcas ntail rep pre_hb drv drv col precharge

* monitor conveyor, sensing monl directly
xconveyor vdd vss ntail vtest monl monl mon test_h test_hb monitor_conveyor
.ends column_edge

* ---------------------------------------------------------------------------
* Column
* ---------------------------------------------------------------------------

.subckt column vdd vddl vss iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon
+ prog_gate_b0 prog_gate_b1 prog_gate_b2 prog_gate_b3 prog_gate_b4 prog_gate_b5 prog_gate_b6 prog_gate_b7 prog_gate_b8 prog_gate_b9 prog_gate_b10 prog_gate_b11 prog_gate_b12 prog_gate_b13 prog_gate_b14 prog_gate_b15
+ prog_dummy0 prog_dummy1 prog_dummy2 prog_dummy3 prog_dummy4 prog_dummy5 prog_dummy6 prog_dummy7 prog_dummy8 prog_dummy9 prog_dummy10 prog_dummy11 prog_dummy12 prog_dummy13 prog_dummy14 prog_dummy15
+ prog_col_b0 prog_col_b1 prog_col_b2 prog_col_b3 prog_col_b4 prog_col_b5 prog_col_b6 prog_col_b7 prog_col_b8 prog_col_b9 prog_col_b10 prog_col_b11 prog_col_b12 prog_col_b13 prog_col_b14 prog_col_b15
+ write0 write1 write2 write3 write4 write5 write6 write7 write8 write9 write10 write11 write12 write13 write14 write15
+ mon_sel_b0 mon_sel_b1 mon_sel_b2 mon_sel_b3 mon_sel_b4 mon_sel_b5 mon_sel_b6 mon_sel_b7 mon_sel_b8 mon_sel_b9 mon_sel_b10 mon_sel_b11 mon_sel_b12 mon_sel_b13 mon_sel_b14 mon_sel_b15
+ led0 led1 led2 led3 led4 led5 led6 led7 led8 led9 led10 led11 led12 led13 led14 led15

* edge
xedge vdd vddl vss iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon col col
+ vcas data data_b monl column_edge

* column lines
xlines vss col vcas data data_b monl column_lines

* pixels and their row lines
xpixel0 vdd vss col vcas data data_b monl led0 prog_gate_b0 prog_dummy0 prog_col_b0
+ write0 mon_sel_b0 pixel
xpixel1 vdd vss col vcas data data_b monl led1 prog_gate_b1 prog_dummy1 prog_col_b1
+ write1 mon_sel_b1 pixel
xpixel2 vdd vss col vcas data data_b monl led2 prog_gate_b2 prog_dummy2 prog_col_b2
+ write2 mon_sel_b2 pixel
xpixel3 vdd vss col vcas data data_b monl led3 prog_gate_b3 prog_dummy3 prog_col_b3
+ write3 mon_sel_b3 pixel
xpixel4 vdd vss col vcas data data_b monl led4 prog_gate_b4 prog_dummy4 prog_col_b4
+ write4 mon_sel_b4 pixel
xpixel5 vdd vss col vcas data data_b monl led5 prog_gate_b5 prog_dummy5 prog_col_b5
+ write5 mon_sel_b5 pixel
xpixel6 vdd vss col vcas data data_b monl led6 prog_gate_b6 prog_dummy6 prog_col_b6
+ write6 mon_sel_b6 pixel
xpixel7 vdd vss col vcas data data_b monl led7 prog_gate_b7 prog_dummy7 prog_col_b7
+ write7 mon_sel_b7 pixel
xpixel8 vdd vss col vcas data data_b monl led8 prog_gate_b8 prog_dummy8 prog_col_b8
+ write8 mon_sel_b8 pixel
xpixel9 vdd vss col vcas data data_b monl led9 prog_gate_b9 prog_dummy9 prog_col_b9
+ write9 mon_sel_b9 pixel
xpixel10 vdd vss col vcas data data_b monl led10 prog_gate_b10 prog_dummy10 prog_col_b10
+ write10 mon_sel_b10 pixel
xpixel11 vdd vss col vcas data data_b monl led11 prog_gate_b11 prog_dummy11 prog_col_b11
+ write11 mon_sel_b11 pixel
xpixel12 vdd vss col vcas data data_b monl led12 prog_gate_b12 prog_dummy12 prog_col_b12
+ write12 mon_sel_b12 pixel
xpixel13 vdd vss col vcas data data_b monl led13 prog_gate_b13 prog_dummy13 prog_col_b13
+ write13 mon_sel_b13 pixel
xpixel14 vdd vss col vcas data data_b monl led14 prog_gate_b14 prog_dummy14 prog_col_b14
+ write14 mon_sel_b14 pixel
xpixel15 vdd vss col vcas data data_b monl led15 prog_gate_b15 prog_dummy15 prog_col_b15
+ write15 mon_sel_b15 pixel
.ends column
