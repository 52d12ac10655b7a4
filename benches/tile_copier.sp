biolux-column: copier error of one pixel in the drawn tile, among its neighbours
* ---------------------------------------------------------------------------
* tile_copier.sp    copier error in the extracted 2 by 4 pixel tile
* ---------------------------------------------------------------------------
* The column edge drives column 0 of the tile and a second edge drives
* column 1. Rows 0 to 3 are programmed in four 15 us slots from 130 us, at
* codes 63, 8, 63 and 63 on column 0 and code 63 on column 1, and each row's
* latch is written with a 1 at the end of its slot. The first slot waits
* 130 us because the bias takes up to about 50 us to settle after the supply
* ramp at the cold corners. The column lines carry the tile's own extracted
* lines and the estimated run from the edge to row 0. The pixel under test is
* column 0, row 1. Its DAC current is averaged over the 1 us before its gate
* is sampled, and its LED current over 1 us, 9 us after the last slot, once
* its neighbours have been programmed and written. Row 2 gives the same
* figure at code 63.

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

.param vlogic=1.8
.param tstart=130u tslot=15u

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

* column 0: code 63, then code 8 in row 1's slot (bit 3 stays high)
vcode0 ncode0 0 pwl(0 {vlogic} {tstart+tslot} {vlogic} {tstart+tslot+1n} 0 {tstart+2*tslot} 0 {tstart+2*tslot+1n} {vlogic})
vcode1 ncode1 0 pwl(0 {vlogic} {tstart+tslot} {vlogic} {tstart+tslot+1n} 0 {tstart+2*tslot} 0 {tstart+2*tslot+1n} {vlogic})
vcode2 ncode2 0 pwl(0 {vlogic} {tstart+tslot} {vlogic} {tstart+tslot+1n} 0 {tstart+2*tslot} 0 {tstart+2*tslot+1n} {vlogic})
vcode3 ncode3 0 {vlogic}
vcode4 ncode4 0 pwl(0 {vlogic} {tstart+tslot} {vlogic} {tstart+tslot+1n} 0 {tstart+2*tslot} 0 {tstart+2*tslot+1n} {vlogic})
vcode5 ncode5 0 pwl(0 {vlogic} {tstart+tslot} {vlogic} {tstart+tslot+1n} 0 {tstart+2*tslot} 0 {tstart+2*tslot+1n} {vlogic})
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k

* column 1: code 63 throughout
vcode_next ncode_next 0 {vlogic}
rcode_next0 ncode_next code_next0 1k
rcode_next1 ncode_next code_next1 1k
rcode_next2 ncode_next code_next2 1k
rcode_next3 ncode_next code_next3 1k
rcode_next4 ncode_next code_next4 1k
rcode_next5 ncode_next code_next5 1k

* pre low from 3 us to 14 us of each slot, pwm 1 for each slot's last write
vpre npre 0 pulse({vlogic} 0 {tstart+3u} 1n 1n 11u {tslot} 4)
rpre npre pre 1k
vpwm npwm 0 pulse(0 {vlogic} {tstart+13.7u} 1n 1n 1u {tslot} 4)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Column 1's own edge, lines and load
* ---------------------------------------------------------------------------

iref_next nref iref_next 1u
vmon_next mon_next 0 2.5
xedge_next vdd vddl 0 iref_next code_next0 code_next1 code_next2 code_next3 code_next4
+ code_next5 pre pwm test vtest mon_next col_next col_next vcas_next data_next data_b_next
+ monl_next column_edge
xlines_next 0 col_next vcas_next data_next data_b_next monl_next column_lines
cload_next col_next 0 1p

* ---------------------------------------------------------------------------
* Tile, LEDs and row drivers
* ---------------------------------------------------------------------------

xtile vdd 0 col vcas data data_b monl col_next vcas_next data_next data_b_next monl_next
+ prog_gate_b0 prog_dummy0 prog_col_b0 write0 mon_sel_b0
+ prog_gate_b1 prog_dummy1 prog_col_b1 write1 mon_sel_b1
+ prog_gate_b2 prog_dummy2 prog_col_b2 write2 mon_sel_b2
+ prog_gate_b3 prog_dummy3 prog_col_b3 write3 mon_sel_b3
+ led00 led10 led01 led11 led02 led12 led03 led13 pixel_tile

xled00 led00 0 led vf=3.0
vled01 led01 nled01 0
xled01 nled01 0 led vf=3.0
vled02 led02 nled02 0
xled02 nled02 0 led vf=3.0
xled03 led03 0 led vf=3.0
xled10 led10 0 led vf=3.0
xled11 led11 0 led vf=3.0
xled12 led12 0 led vf=3.0
xled13 led13 0 led vf=3.0

xdriver0 prog_gate_b0 prog_dummy0 prog_col_b0 write0 mon_sel_b0 row_driver t0={tstart+0*tslot}
xdriver1 prog_gate_b1 prog_dummy1 prog_col_b1 write1 mon_sel_b1 row_driver t0={tstart+1*tslot}
xdriver2 prog_gate_b2 prog_dummy2 prog_col_b2 write2 mon_sel_b2 row_driver t0={tstart+2*tslot}
xdriver3 prog_gate_b3 prog_dummy3 prog_col_b3 write3 mon_sel_b3 row_driver t0={tstart+3*tslot}

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* Sparse solver, not KLU (design note "Column bench run time", section
* "The test-mode run at 70 C").
.tran 10n 200u uic

.control
set num_threads=1
save i(vdac) i(vled01) i(vled02)
run
let isink = -i(vdac)
echo "bench tile" > measured.txt
foreach row 1 2
  let tsample = 130u + $row*15u + 13.4u
  let tfrom = tsample - 1u
  meas tran idac avg isink from=$&tfrom to=$&tsample
  meas tran iled avg i(vled0$row) from=199u to=200u
  let code = 8 + 55*($row - 1)
  echo "copier $&code $&idac $&iled" >> measured.txt
end
.endc
