biolux-column: monitor reading against the selected pixel
* ---------------------------------------------------------------------------
* monitor.sp    test-mode monitor current, nine points
* ---------------------------------------------------------------------------
* The supplies ramp up from a cold start, and from 110 us rows 1 to 15 are
* programmed at code 63 with their latches set and no LED bonded. Row 0 is
* then programmed once every 60 us and selected from 16 us to 59 us of each
* period, at the codes and vtest values of the points below. test rises with
* the first selection, so the first point charges monl from its parked 0 V.
* Each reading is taken 42.5 us after the selection, since monl takes up to
* 25 us to charge from 0 V at code 8. The pixel's current is the current into
* its own supply pin.
*
* At the points with codes 8 and 63 the same current is also read over the
* 1 us before the selection, while a bench probe holds led0 at vtest in place
* of an LED. That is the current the pixel drives in display mode, which the
* reading must match. The probe lets go of led0 during the edge of mon_sel_b,
* so the node never floats and the whole current then flows into monl.

.include ../spice/column.spice
.include models/row_driver.spice

.param vlogic=1.8
.param tpoints=335u tperiod=60u
.param tedge=10n twrite=250n tdelay=4n

* ---------------------------------------------------------------------------
* Supplies, reference and tester
* ---------------------------------------------------------------------------

vsupply vdd 0 pwl(0 0 1u {vdd})
vsupply_logic vddl 0 pwl(0 0 1u {vlogic})
vsupply_ref nref 0 pwl(0 0 1u {vdd})
iref nref iref 1u
vmon mon 0 2.5
vpixel0 vdd vdd_pixel0 0

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------
* points (code, vtest): 8 3.0, 16 3.0, 32 3.0, 48 3.0, 63 3.0, 8 2.5, 63 2.5, 8 3.5, 63 3.5

vcode0 ncode0 0 pwl(0 {vlogic} 335u {vlogic} 335.001u 0 575u 0 575.001u {vlogic} 635u {vlogic} 635.001u 0 695u 0 695.001u {vlogic} 755u {vlogic} 755.001u 0 815u 0 815.001u {vlogic})
vcode1 ncode1 0 pwl(0 {vlogic} 335u {vlogic} 335.001u 0 575u 0 575.001u {vlogic} 635u {vlogic} 635.001u 0 695u 0 695.001u {vlogic} 755u {vlogic} 755.001u 0 815u 0 815.001u {vlogic})
vcode2 ncode2 0 pwl(0 {vlogic} 335u {vlogic} 335.001u 0 575u 0 575.001u {vlogic} 635u {vlogic} 635.001u 0 695u 0 695.001u {vlogic} 755u {vlogic} 755.001u 0 815u 0 815.001u {vlogic})
vcode3 ncode3 0 pwl(0 {vlogic} 395u {vlogic} 395.001u 0 575u 0 575.001u {vlogic})
vcode4 ncode4 0 pwl(0 {vlogic} 335u {vlogic} 335.001u 0 395u 0 395.001u {vlogic} 455u {vlogic} 455.001u 0 515u 0 515.001u {vlogic} 635u {vlogic} 635.001u 0 695u 0 695.001u {vlogic} 755u {vlogic} 755.001u 0 815u 0 815.001u {vlogic})
vcode5 ncode5 0 pwl(0 {vlogic} 335u {vlogic} 335.001u 0 455u 0 455.001u {vlogic} 635u {vlogic} 635.001u 0 695u 0 695.001u {vlogic} 755u {vlogic} 755.001u 0 815u 0 815.001u {vlogic})
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k

* pre low from 3 us to 14 us of every slot
vpre_rows npre0 0 pulse({vlogic} 0 113u 1n 1n 11u 15u 15)
vpre_points npre npre0 pulse(0 {-vlogic} {tpoints+3u} 1n 1n 11u {tperiod} 9)
rpre npre pre 1k

* pwm 1 at the end of every slot
vpwm_rows npwm0 0 pulse(0 {vlogic} 123.7u 1n 1n 1u 15u 15)
vpwm_points npwm npwm0 pulse(0 {vlogic} {tpoints+13.7u} 1n 1n 1u {tperiod} 9)
rpwm npwm pwm 1k

* test mode from the first selection
vtest_in ntest 0 pwl(0 0 {tpoints+16u} 0 {tpoints+16u+1n} {vlogic})
rtest ntest test 1k
vvtest vtest 0 pwl(0 3.0 635u 3.0 635.001u 2.5 755u 2.5 755.001u 3.5)

* ---------------------------------------------------------------------------
* Column edge, column lines and pixels
* ---------------------------------------------------------------------------

xedge vdd vddl 0 iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon col col
+ vcas data data_b monl column_edge
xlines 0 col vcas data data_b monl column_lines
cload col 0 1p

xpixel0 vdd_pixel0 0 col vcas data data_b monl led0 prog_gate_b0 prog_dummy0 prog_col_b0 write0
+ mon_sel_b0 pixel

* Probe on led0, 100 Ohm to vtest while hold is 1 and exactly no current at 0.
* hold rises with row 0's first slot and then follows mon_sel_b0, edges
* included.
vhold_start hold_start 0 pwl(0 -1 {tpoints} -1 {tpoints+tedge} 0)
vhold hold hold_start pulse(1 0 {tpoints+16u} {tedge} {tedge} {43u-tedge} {tperiod} 9)
bhold led0 vtest i = 10m * v(hold) * (v(led0) - v(vtest))

xpixel1 vdd 0 col vcas data data_b monl led1 prog_gate_b1 prog_dummy1 prog_col_b1 write1
+ mon_sel_b1 pixel
xpixel2 vdd 0 col vcas data data_b monl led2 prog_gate_b2 prog_dummy2 prog_col_b2 write2
+ mon_sel_b2 pixel
xpixel3 vdd 0 col vcas data data_b monl led3 prog_gate_b3 prog_dummy3 prog_col_b3 write3
+ mon_sel_b3 pixel
xpixel4 vdd 0 col vcas data data_b monl led4 prog_gate_b4 prog_dummy4 prog_col_b4 write4
+ mon_sel_b4 pixel
xpixel5 vdd 0 col vcas data data_b monl led5 prog_gate_b5 prog_dummy5 prog_col_b5 write5
+ mon_sel_b5 pixel
xpixel6 vdd 0 col vcas data data_b monl led6 prog_gate_b6 prog_dummy6 prog_col_b6 write6
+ mon_sel_b6 pixel
xpixel7 vdd 0 col vcas data data_b monl led7 prog_gate_b7 prog_dummy7 prog_col_b7 write7
+ mon_sel_b7 pixel
xpixel8 vdd 0 col vcas data data_b monl led8 prog_gate_b8 prog_dummy8 prog_col_b8 write8
+ mon_sel_b8 pixel
xpixel9 vdd 0 col vcas data data_b monl led9 prog_gate_b9 prog_dummy9 prog_col_b9 write9
+ mon_sel_b9 pixel
xpixel10 vdd 0 col vcas data data_b monl led10 prog_gate_b10 prog_dummy10 prog_col_b10 write10
+ mon_sel_b10 pixel
xpixel11 vdd 0 col vcas data data_b monl led11 prog_gate_b11 prog_dummy11 prog_col_b11 write11
+ mon_sel_b11 pixel
xpixel12 vdd 0 col vcas data data_b monl led12 prog_gate_b12 prog_dummy12 prog_col_b12 write12
+ mon_sel_b12 pixel
xpixel13 vdd 0 col vcas data data_b monl led13 prog_gate_b13 prog_dummy13 prog_col_b13 write13
+ mon_sel_b13 pixel
xpixel14 vdd 0 col vcas data data_b monl led14 prog_gate_b14 prog_dummy14 prog_col_b14 write14
+ mon_sel_b14 pixel
xpixel15 vdd 0 col vcas data data_b monl led15 prog_gate_b15 prog_dummy15 prog_col_b15 write15
+ mon_sel_b15 pixel

* ---------------------------------------------------------------------------
* Row drivers
* ---------------------------------------------------------------------------
* Row 0's strobes repeat every period with the row driver's timing:
* programming slot, dark write at its start, first bit at its end, then the
* monitor selection. Each edge starts where the row driver's does.

vgate0 ngate0 0 pulse({vdd} 0 {tpoints+0.5u} {tedge} {tedge} {13u-tedge} {tperiod} 9)
vdummy0 ndummy0 0 pulse({vdd} 0 {tpoints+13.5u+tedge+tdelay} {tedge} {tedge}
+ {tperiod-13u-2*tedge-tdelay} {tperiod} 9)
vcol0 ncol0 0 pulse({vdd} 0 {tpoints+0.5u} {tedge} {tedge} {13.5u-tedge} {tperiod} 9)
vwrite0_dark nwrite0a 0 pulse(0 {vdd} {tpoints+50n} {tedge} {tedge} {twrite-tedge} {tperiod} 9)
vwrite0_bit nwrite0 nwrite0a pulse(0 {vdd} {tpoints+14.05u} {tedge} {tedge} {twrite-tedge} {tperiod} 9)
vsel0 nsel0 0 pulse({vdd} 0 {tpoints+16u} {tedge} {tedge} {43u-tedge} {tperiod} 9)
rgate0 ngate0 prog_gate_b0 1k
rdummy0 ndummy0 prog_dummy0 1k
rcol0 ncol0 prog_col_b0 1k
rwrite0 nwrite0 write0 1k
rsel0 nsel0 mon_sel_b0 1k

xdriver1 prog_gate_b1 prog_dummy1 prog_col_b1 write1 mon_sel_b1 row_driver t0={110u+0*15u}
xdriver2 prog_gate_b2 prog_dummy2 prog_col_b2 write2 mon_sel_b2 row_driver t0={110u+1*15u}
xdriver3 prog_gate_b3 prog_dummy3 prog_col_b3 write3 mon_sel_b3 row_driver t0={110u+2*15u}
xdriver4 prog_gate_b4 prog_dummy4 prog_col_b4 write4 mon_sel_b4 row_driver t0={110u+3*15u}
xdriver5 prog_gate_b5 prog_dummy5 prog_col_b5 write5 mon_sel_b5 row_driver t0={110u+4*15u}
xdriver6 prog_gate_b6 prog_dummy6 prog_col_b6 write6 mon_sel_b6 row_driver t0={110u+5*15u}
xdriver7 prog_gate_b7 prog_dummy7 prog_col_b7 write7 mon_sel_b7 row_driver t0={110u+6*15u}
xdriver8 prog_gate_b8 prog_dummy8 prog_col_b8 write8 mon_sel_b8 row_driver t0={110u+7*15u}
xdriver9 prog_gate_b9 prog_dummy9 prog_col_b9 write9 mon_sel_b9 row_driver t0={110u+8*15u}
xdriver10 prog_gate_b10 prog_dummy10 prog_col_b10 write10 mon_sel_b10 row_driver t0={110u+9*15u}
xdriver11 prog_gate_b11 prog_dummy11 prog_col_b11 write11 mon_sel_b11 row_driver t0={110u+10*15u}
xdriver12 prog_gate_b12 prog_dummy12 prog_col_b12 write12 mon_sel_b12 row_driver t0={110u+11*15u}
xdriver13 prog_gate_b13 prog_dummy13 prog_col_b13 write13 mon_sel_b13 row_driver t0={110u+12*15u}
xdriver14 prog_gate_b14 prog_dummy14 prog_col_b14 write14 mon_sel_b14 row_driver t0={110u+13*15u}
xdriver15 prog_gate_b15 prog_dummy15 prog_col_b15 write15 mon_sel_b15 row_driver t0={110u+14*15u}

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* Sparse solver, not KLU: at ff, 70 C, the run with KLU took longer than
* with Sparse, as the test-mode run did, whose KLU steps failed to converge
* while the monitor line climbed (design note "Column bench run time",
* section "The test-mode run at 70 C").
.tran 10n 875u uic

.control
save i(vmon) i(vpixel0) v(vtest)
run
echo "bench monitor" > measured.txt
foreach point 0 1 2 3 4 5 6 7 8
  let tread = 335u + $point*60u + 58.5u
  let tfrom = tread - 1u
  meas tran imon avg i(vmon) from=$&tfrom to=$&tread
  meas tran ipixel avg i(vpixel0) from=$&tfrom to=$&tread
  meas tran vtest_level find v(vtest) at=$&tread
  let isunk = -imon
  echo "monitor $point $&vtest_level $&isunk $&ipixel" >> measured.txt
end

* display current over the 1 us before each selection at codes 8 and 63
foreach point 0 4 5 6 7 8
  let code = 8 + 55*(($point eq 4) + ($point eq 6) + ($point eq 8))
  let tselect = 335u + $point*60u + 16u
  let tfrom = tselect - 1u
  meas tran idisplay avg i(vpixel0) from=$&tfrom to=$&tselect
  echo "display $point $&code $&idisplay" >> measured.txt
end
.endc

