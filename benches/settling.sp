biolux-column: settling of code 8 after a code 63 row
* ---------------------------------------------------------------------------
* settling.sp    code 8 in a 15 us row against a 150 us row
* ---------------------------------------------------------------------------
* Pixel a is programmed at code 63 (slot at 110 us) and then at code 8 in a
* 15 us slot. Pixel b repeats this with a 150 us slot, whose current is the
* final value. Each code 8 slot starts with col held at the code 63 level.

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

.param vlogic=1.8

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

* code 63 in 110-125 us and 140-155 us, code 8 in 125-140 us and 155-305 us
vcode_low ncode_low 0 pwl(0 {vlogic} 125u {vlogic} 125.001u 0 140u 0 140.001u {vlogic} 155u {vlogic} 155.001u 0)
rcode0 ncode_low code0 1k
rcode1 ncode_low code1 1k
rcode2 ncode_low code2 1k
rcode4 ncode_low code4 1k
rcode5 ncode_low code5 1k
vcode3 ncode3 0 {vlogic}
rcode3 ncode3 code3 1k

* pre low from 3 us after each slot's start to 1 us before its end
vpre npre 0 pwl(0 {vlogic} 113u {vlogic} 113.001u 0 124u 0 124.001u {vlogic} 128u {vlogic} 128.001u 0 139u 0 139.001u {vlogic} 143u {vlogic} 143.001u 0 154u 0 154.001u {vlogic} 158u {vlogic} 158.001u 0 304u 0 304.001u {vlogic})
rpre npre pre 1k

* pwm 1 for the first bit at each slot's end
vpwm npwm 0 pwl(0 0 123.7u 0 123.701u {vlogic} 124.7u {vlogic} 124.701u 0 138.7u 0 138.701u {vlogic} 139.7u {vlogic} 139.701u 0 153.7u 0 153.701u {vlogic} 154.7u {vlogic} 154.701u 0 303.7u 0 303.701u {vlogic} 304.7u {vlogic} 304.701u 0)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixels, LEDs and row drivers
* ---------------------------------------------------------------------------

xpixel_a vdd 0 col vcas data data_b monl led_a gate_b_a dummy_a col_b_a write_a sel_b_a pixel
xdriver_a gate_b_a dummy_a col_b_a write_a sel_b_a row_driver t0=110u t1=125u
vled_a led_a nled_a 0
xled_a nled_a 0 led vf=3.0

xpixel_b vdd 0 col vcas data data_b monl led_b gate_b_b dummy_b col_b_b write_b sel_b_b pixel
xdriver_b gate_b_b dummy_b col_b_b write_b sel_b_b row_driver t0=140u t1=155u tlen1=150u
vled_b led_b nled_b 0
xled_b nled_b 0 led vf=3.0

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n 310u uic

.control
save i(vled_a) i(vled_b)
run
echo "bench settling" > measured.txt
meas tran ishort avg i(vled_a) from=149u to=150u
meas tran ilong avg i(vled_b) from=308u to=309u
echo "settling $&ishort $&ilong" >> measured.txt
.endc
