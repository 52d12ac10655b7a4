biolux-column: settling at one code after a row at the same code
* ---------------------------------------------------------------------------
* settling_code.sp    any code in a 15 us row against a 150 us row
* ---------------------------------------------------------------------------
* The code is held for the whole run. The LED current is read 11 us after
* the enable write, since at code 1 (31 nA) the LED and the output node take
* about 10 us to charge from where the dark write left them.

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

.param vlogic=1.8
.param code=1

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

vcode0 ncode0 0 {vlogic*(floor(code/1)-2*floor(code/2))}
vcode1 ncode1 0 {vlogic*(floor(code/2)-2*floor(code/4))}
vcode2 ncode2 0 {vlogic*(floor(code/4)-2*floor(code/8))}
vcode3 ncode3 0 {vlogic*(floor(code/8)-2*floor(code/16))}
vcode4 ncode4 0 {vlogic*(floor(code/16)-2*floor(code/32))}
vcode5 ncode5 0 {vlogic*(floor(code/32)-2*floor(code/64))}
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k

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
.tran 10n 320u uic

.control
save i(vled_a) i(vled_b)
run
meas tran ishort avg i(vled_a) from=150u to=151u
meas tran ilong avg i(vled_b) from=315u to=316u
let error_pct = 100*(ishort - ilong)/ilong
print error_pct
.endc
