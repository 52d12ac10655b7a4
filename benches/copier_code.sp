biolux-column: copier error at one code
* ---------------------------------------------------------------------------
* copier_code.sp    one pixel's LED current against the DAC, any code
* ---------------------------------------------------------------------------
* The pixel is programmed at the code in the slot at 110 us and drives its
* LED at vf = 3.0 V. The DAC current is averaged over the 1 us before the
* gate is sampled and the LED current over 1 us after the first bit is
* written, as in the copier bench. Bit k of the code is
* floor(code/2^k) - 2*floor(code/2^(k+1)).

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

.param vlogic=1.8
.param code=32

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
vpre npre 0 pulse({vlogic} 0 113u 1n 1n 11u 30u 1)
rpre npre pre 1k
vpwm npwm 0 pulse(0 {vlogic} 123.7u 1n 1n 1u 30u 1)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixel, LED and row driver
* ---------------------------------------------------------------------------

xpixel vdd 0 col vcas data data_b monl led prog_gate_b prog_dummy prog_col_b write mon_sel_b pixel
xdriver prog_gate_b prog_dummy prog_col_b write mon_sel_b row_driver t0=110u
vled led nled 0
xled nled 0 led vf=3.0

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n 130u uic

.control
save i(vdac) i(vled) v(ncode0) v(ncode1) v(ncode2) v(ncode3) v(ncode4) v(ncode5) v(vddl)
run
let isink = -i(vdac)
let applied = (v(ncode0) + 2*v(ncode1) + 4*v(ncode2) + 8*v(ncode3) + 16*v(ncode4) + 32*v(ncode5))/v(vddl)
meas tran code find applied at=120u
meas tran idac avg isink from=122.4u to=123.4u
meas tran iled avg i(vled) from=128.5u to=129.5u
echo "bench copier_code" > measured.txt
echo "copier $&code $&idac $&iled" >> measured.txt
let error_pct = 100*(iled - idac)/idac
print error_pct
.endc
