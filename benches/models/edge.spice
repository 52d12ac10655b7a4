* ---------------------------------------------------------------------------
* edge.spice    supplies, reference and column edge for pixel benches
* ---------------------------------------------------------------------------
* The column edge with its DAC output through an ammeter (vdac) onto col, the
* wire run from the edge to row 0 and the 1 pF column load. The deck supplies the
* 1.8 V inputs code0 to code5, pre, pwm and test, and vtest. The supplies
* ramp up in 1 us from a cold start, since no operating point is solved, and
* the benches start their first slot at 110 us, after the power-up time of
* 100 us.

vsupply vdd 0 pwl(0 0 1u {vdd})
vsupply_logic vddl 0 pwl(0 0 1u {vlogic})
vsupply_ref nref 0 pwl(0 0 1u {vdd})
iref nref iref 1u
vmon mon 0 2.5

xedge vdd vddl 0 iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon dac_out col
+ vcas data data_b monl column_edge
vdac dac_out col 0
xlines 0 col vcas data data_b monl column_lines
cload col 0 1p
