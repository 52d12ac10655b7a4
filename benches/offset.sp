biolux-column: copier error with the pixel's supply apart from the column edge's
* ---------------------------------------------------------------------------
* offset.sp    codes 1 and 8 programmed with the pixel's supply offset
* ---------------------------------------------------------------------------
* Six pixels on the column lines are programmed in six 15 us slots from
* 110 us: code 1 with its supply 25 mV below the column edge's, equal to it
* and 25 mV above it, then code 8 in the same three ways. The precharge
* buffer's replica and vcas stay on the edge's vdd, as in a display whose
* programmed row lies away from the edge. Each pixel's supply is set from the
* start and held through programming and display. The DAC current is the
* 1 us average before each gate sample, and every LED (3.0 V) is read over
* the 1 us that ends 11 us after the last slot, about 12 us after the last
* enable write.

.param vlogic=1.8
.param offset=25m

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

.param tfirst=110u
.param tslot=15u
.param tlast={tfirst + 6*tslot}
.param tread={tlast + 11u}
.param tend={tread + 1u}

* ---------------------------------------------------------------------------
* The pixels' own supplies (the column edge is in models/edge.spice)
* ---------------------------------------------------------------------------

vsupply_low vdd_low 0 pwl(0 0 1u {vdd-offset})
vsupply_high vdd_high 0 pwl(0 0 1u {vdd+offset})

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------
* code 1 in the slots at 110, 125 and 140 us, code 8 at 155, 170 and 185 us

.param t8={tfirst + 3*tslot}
vcode0 ncode0 0 pwl(0 {vlogic} {t8} {vlogic} {t8+1n} 0)
vcode3 ncode3 0 pwl(0 0 {t8} 0 {t8+1n} {vlogic})
vzero nzero 0 0
rcode0 ncode0 code0 1k
rcode1 nzero code1 1k
rcode2 nzero code2 1k
rcode3 ncode3 code3 1k
rcode4 nzero code4 1k
rcode5 nzero code5 1k

* pre low from 3 us after each slot's start to 1 us before its end
vpre npre 0 pulse({vlogic} 0 {tfirst+3u} 1n 1n {tslot-4u} {tslot} 6)
rpre npre pre 1k

* pwm 1 for the first bit at each slot's end
vpwm npwm 0 pulse(0 {vlogic} {tfirst+tslot-1.3u} 1n 1n 1u {tslot} 6)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixels, LEDs and row drivers
* ---------------------------------------------------------------------------
* Pixel N's slot starts at tfirst + N*tslot.

xpixel_0 vdd_low 0 col vcas data data_b monl led_0 gate_b_0 dummy_0 col_b_0 write_0 sel_b_0 pixel
xdriver_0 gate_b_0 dummy_0 col_b_0 write_0 sel_b_0 row_driver t0={tfirst}
vled_0 led_0 nled_0 0
xled_0 nled_0 0 led vf=3.0

xpixel_1 vdd 0 col vcas data data_b monl led_1 gate_b_1 dummy_1 col_b_1 write_1 sel_b_1 pixel
xdriver_1 gate_b_1 dummy_1 col_b_1 write_1 sel_b_1 row_driver t0={tfirst + tslot}
vled_1 led_1 nled_1 0
xled_1 nled_1 0 led vf=3.0

xpixel_2 vdd_high 0 col vcas data data_b monl led_2 gate_b_2 dummy_2 col_b_2 write_2 sel_b_2 pixel
xdriver_2 gate_b_2 dummy_2 col_b_2 write_2 sel_b_2 row_driver t0={tfirst + 2*tslot}
vled_2 led_2 nled_2 0
xled_2 nled_2 0 led vf=3.0

xpixel_3 vdd_low 0 col vcas data data_b monl led_3 gate_b_3 dummy_3 col_b_3 write_3 sel_b_3 pixel
xdriver_3 gate_b_3 dummy_3 col_b_3 write_3 sel_b_3 row_driver t0={tfirst + 3*tslot}
vled_3 led_3 nled_3 0
xled_3 nled_3 0 led vf=3.0

xpixel_4 vdd 0 col vcas data data_b monl led_4 gate_b_4 dummy_4 col_b_4 write_4 sel_b_4 pixel
xdriver_4 gate_b_4 dummy_4 col_b_4 write_4 sel_b_4 row_driver t0={tfirst + 4*tslot}
vled_4 led_4 nled_4 0
xled_4 nled_4 0 led vf=3.0

xpixel_5 vdd_high 0 col vcas data data_b monl led_5 gate_b_5 dummy_5 col_b_5 write_5 sel_b_5 pixel
xdriver_5 gate_b_5 dummy_5 col_b_5 write_5 sel_b_5 row_driver t0={tfirst + 5*tslot}
vled_5 led_5 nled_5 0
xled_5 nled_5 0 led vf=3.0

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* Records: "offset CODE OFFSET_V IDAC ILED" and "col CODE OFFSET_V COL_PRE
* COL_SAMPLE", col read as pre falls and 0.1 us before the gate sample.

.csparam offset={offset}
.csparam tfirst={tfirst}
.csparam tslot={tslot}
.csparam tread={tread}

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n {tend} uic

.control
save i(vdac) v(col) i(vled_0) i(vled_1) i(vled_2) i(vled_3) i(vled_4) i(vled_5)
run
let isink = -i(vdac)
echo "bench offset" > measured.txt
let read_from = tread - 1u
foreach pixel 0 1 2 3 4 5
  let code = 1 + 7*($pixel gt 2)
  let shift = offset*(($pixel eq 2) + ($pixel eq 5) - ($pixel eq 0) - ($pixel eq 3))
  let tslot_start = tfirst + $pixel*tslot
  let tsample = tslot_start + 13.4u
  let tfrom = tsample - 1u
  let tpre = tslot_start + 3u
  meas tran idac avg isink from=$&tfrom to=$&tsample
  meas tran iled avg i(vled_$pixel) from=$&read_from to=$&tread
  meas tran col_pre find v(col) at=$&tpre
  meas tran col_sample find v(col) at=$&tsample
  echo "offset $&code $&shift $&idac $&iled" >> measured.txt
  echo "col $&code $&shift $&col_pre $&col_sample" >> measured.txt
end
.endc
