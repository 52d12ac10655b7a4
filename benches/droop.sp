biolux-column: droop over a 16.7 ms frame at code 32
* ---------------------------------------------------------------------------
* droop.sp    LED current held over one frame, LED on and LED off
* ---------------------------------------------------------------------------
* Pixel a is programmed at code 32 and drives its LED for the whole frame.
* Pixel b is programmed next and written dark, but for enable windows at
* 0.21 ms and 16.91 ms, so its drain sits near vdd while it holds. The
* first slot starts at 110 us. The time step may grow to 2 us after the
* rows, and each current is a 10 us average.

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

.param vlogic=1.8

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

vcode0 ncode0 0 0
vcode5 ncode5 0 {vlogic}
rcode0 ncode0 code0 1k
rcode1 ncode0 code1 1k
rcode2 ncode0 code2 1k
rcode3 ncode0 code3 1k
rcode4 ncode0 code4 1k
rcode5 ncode5 code5 1k
vpre npre 0 pulse({vlogic} 0 113u 1n 1n 11u 15u 2)
rpre npre pre 1k

* pwm: a lit at 124 us, b dark at 139 us, b lit at 0.21 ms, dark at 0.24 ms, lit at 16.91 ms
vpwm npwm 0 pwl(0 0 123.7u 0 123.701u {vlogic} 124.7u {vlogic} 124.701u 0 209.8u 0 209.801u {vlogic} 210.6u {vlogic} 210.601u 0 16909.8u 0 16909.81u {vlogic})
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixels, LEDs and row drivers
* ---------------------------------------------------------------------------

xpixel_a vdd 0 col vcas data data_b monl led_a gate_b_a dummy_a col_b_a write_a sel_b_a pixel
xdriver_a gate_b_a dummy_a col_b_a write_a sel_b_a row_driver t0=110u
vled_a led_a nled_a 0
xled_a nled_a 0 led vf=3.0

xpixel_b vdd 0 col vcas data data_b monl led_b gate_b_b dummy_b col_b_b write_b sel_b_b pixel
xdriver_b gate_b_b dummy_b col_b_b write_b sel_b_b row_driver t0=125u tw1=210u tw2=240u tw3=16.91m
vled_b led_b nled_b 0
xled_b nled_b 0 led vf=3.0

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 1u 16.94m 0 2u uic

.control
save i(vled_a) i(vled_b)
run
echo "bench droop" > measured.txt
meas tran a_start avg i(vled_a) from=130u to=140u
meas tran a_end avg i(vled_a) from=16.82m to=16.83m
echo "droop 1 $&a_start $&a_end" >> measured.txt
meas tran b_start avg i(vled_b) from=220u to=230u
meas tran b_end avg i(vled_b) from=16.92m to=16.93m
echo "droop 2 $&b_start $&b_end" >> measured.txt

* held current of pixel a for the datasheet's plot, after the rows
linearize i(vled_a)
wrdata held.data i(vled_a)
.endc
