biolux-column: held current against a change of the pixel's own supply
* ---------------------------------------------------------------------------
* supply.sp    LED current before and after the pixel's supply moves
* ---------------------------------------------------------------------------
* Five pixels on the column lines take codes 1, 8, 32 and 63 with a 3.0 V
* LED, and code 63 with a 3.5 V LED, in five 15 us slots from 110 us, with
* their supply (vdd_pixel) equal to the column edge's. After the last slot
* vdd_pixel falls by dv in a 1 us ramp, returns, rises by dv in a 1 us ramp
* and returns, while the column edge and the row drivers keep vdd. Each LED
* current is a 2 us average, read 5 us after each ramp ends, against the
* same pixel's current before the first ramp. The source's Vsd is read with
* each current.

.param vlogic=1.8
.param dv=0.1

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

.param tfirst=110u
.param tslot=15u
.param tlast={tfirst + 5*tslot}
.param tbefore={tlast + 5u}
.param tdown={tbefore + 3u}
.param tdown_back={tdown + 9u}
.param tup={tdown_back + 3u}
.param tup_back={tup + 9u}
.param tend={tup_back + 8u}

* ---------------------------------------------------------------------------
* The pixels' own supplies (the column edge is in models/edge.spice)
* ---------------------------------------------------------------------------

* the pixels' own supply: vdd, then -dv and +dv after the slots
vsupply_pixel vdd_pixel 0 pwl(0 0 1u {vdd}
+ {tdown} {vdd} {tdown+1u} {vdd-dv} {tdown_back} {vdd-dv} {tdown_back+1u} {vdd}
+ {tup} {vdd} {tup+1u} {vdd+dv} {tup_back} {vdd+dv} {tup_back+1u} {vdd})


* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------
* codes 1, 8, 32, 63, 63 in the slots at 110, 125, 140, 155 and 170 us

.param t1={tfirst + tslot} t2={tfirst + 2*tslot} t3={tfirst + 3*tslot}
vcode0 ncode0 0 pwl(0 {vlogic} {t1} {vlogic} {t1+1n} 0 {t3} 0 {t3+1n} {vlogic})
vcode1 ncode1 0 pwl(0 0 {t3} 0 {t3+1n} {vlogic})
vcode2 ncode2 0 pwl(0 0 {t3} 0 {t3+1n} {vlogic})
vcode3 ncode3 0 pwl(0 0 {t1} 0 {t1+1n} {vlogic} {t2} {vlogic} {t2+1n} 0 {t3} 0 {t3+1n} {vlogic})
vcode4 ncode4 0 pwl(0 0 {t3} 0 {t3+1n} {vlogic})
vcode5 ncode5 0 pwl(0 0 {t2} 0 {t2+1n} {vlogic})
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k

* pre low from 3 us after each slot's start to 1 us before its end
vpre npre 0 pulse({vlogic} 0 {tfirst+3u} 1n 1n {tslot-4u} {tslot} 5)
rpre npre pre 1k

* pwm 1 for the first bit at each slot's end
vpwm npwm 0 pulse(0 {vlogic} {tfirst+tslot-1.3u} 1n 1n 1u {tslot} 5)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixels, LEDs and row drivers
* ---------------------------------------------------------------------------

xpixel_1 vdd_pixel 0 col vcas data data_b monl led_1 gate_b_1 dummy_1 col_b_1 write_1 sel_b_1 pixel
xdriver_1 gate_b_1 dummy_1 col_b_1 write_1 sel_b_1 row_driver t0={tfirst}
vled_1 led_1 nled_1 0
xled_1 nled_1 0 led vf=3.0

xpixel_8 vdd_pixel 0 col vcas data data_b monl led_8 gate_b_8 dummy_8 col_b_8 write_8 sel_b_8 pixel
xdriver_8 gate_b_8 dummy_8 col_b_8 write_8 sel_b_8 row_driver t0={tfirst + tslot}
vled_8 led_8 nled_8 0
xled_8 nled_8 0 led vf=3.0

xpixel_32 vdd_pixel 0 col vcas data data_b monl led_32 gate_b_32 dummy_32 col_b_32 write_32 sel_b_32 pixel
xdriver_32 gate_b_32 dummy_32 col_b_32 write_32 sel_b_32 row_driver t0={tfirst + 2*tslot}
vled_32 led_32 nled_32 0
xled_32 nled_32 0 led vf=3.0

xpixel_63 vdd_pixel 0 col vcas data data_b monl led_63 gate_b_63 dummy_63 col_b_63 write_63 sel_b_63 pixel
xdriver_63 gate_b_63 dummy_63 col_b_63 write_63 sel_b_63 row_driver t0={tfirst + 3*tslot}
vled_63 led_63 nled_63 0
xled_63 nled_63 0 led vf=3.0

* code 63 with the highest forward voltage of the datasheet
xpixel_64 vdd_pixel 0 col vcas data data_b monl led_64 gate_b_64 dummy_64 col_b_64 write_64 sel_b_64 pixel
xdriver_64 gate_b_64 dummy_64 col_b_64 write_64 sel_b_64 row_driver t0={tfirst + 4*tslot}
vled_64 led_64 nled_64 0
xled_64 nled_64 0 led vf=3.5

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* Records: "supply CODE VF I_BEFORE I_DOWN I_UP", "vsd CODE VF VSD_BEFORE
* VSD_DOWN VSD_UP" and "dv DV". Code 63 with the 3.5 V LED is pixel 64.

.csparam dv={dv}
.csparam tbefore={tbefore}
.csparam tdown={tdown}
.csparam tup={tup}

* Sparse solver, not KLU: at ff and sf (70 C) KLU's steps collapsed to under
* 5 ns from the supply ramp on, and the run took 14 minutes against 1.5 with
* Sparse, whose figures agree within 0.011 % (design note "Held current
* against the pixel's own supply")
.tran 10n {tend} uic

.control
save i(vled_1) i(vled_8) i(vled_32) i(vled_63) i(vled_64) v(vdd_pixel)
save v(xpixel_1.sd) v(xpixel_8.sd) v(xpixel_32.sd) v(xpixel_63.sd) v(xpixel_64.sd)
run
echo "bench supply" > measured.txt
echo "dv $&dv" >> measured.txt
let read_before = tbefore + 2u
let read_down = tdown + 8u
let read_up = tup + 8u
let from_before = read_before - 2u
let from_down = read_down - 2u
let from_up = read_up - 2u
let vsd_1 = v(vdd_pixel) - v(xpixel_1.sd)
let vsd_8 = v(vdd_pixel) - v(xpixel_8.sd)
let vsd_32 = v(vdd_pixel) - v(xpixel_32.sd)
let vsd_63 = v(vdd_pixel) - v(xpixel_63.sd)
let vsd_64 = v(vdd_pixel) - v(xpixel_64.sd)
foreach pixel 1 8 32 63 64
  let code = $pixel - ($pixel eq 64)
  let vf = 3.0 + 0.5*($pixel eq 64)
  meas tran i_before avg i(vled_$pixel) from=$&from_before to=$&read_before
  meas tran i_down avg i(vled_$pixel) from=$&from_down to=$&read_down
  meas tran i_up avg i(vled_$pixel) from=$&from_up to=$&read_up
  meas tran vsd_before find vsd_$pixel at=$&read_before
  meas tran vsd_down find vsd_$pixel at=$&read_down
  meas tran vsd_up find vsd_$pixel at=$&read_up
  echo "supply $&code $&vf $&i_before $&i_down $&i_up" >> measured.txt
  echo "vsd $&code $&vf $&vsd_before $&vsd_down $&vsd_up" >> measured.txt
end
.endc
