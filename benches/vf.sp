biolux-column: LED current against forward voltage
* ---------------------------------------------------------------------------
* vf.sp    code 32 LED current at vf 2.5 V and 3.5 V
* ---------------------------------------------------------------------------
* The pixel is programmed once at code 32. A source in series with a 2.5 V LED
* then raises the forward voltage to 3.5 V at 135 us.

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
vled led nled pwl(0 0 135u 0 135.01u 1.0)
xled nled 0 led vf=2.5

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n 145u uic

.control
save i(vled)
run
echo "bench vf" > measured.txt
meas tran ilow avg i(vled) from=133u to=134u
meas tran ihigh avg i(vled) from=143u to=144u
echo "vf $&ilow $&ihigh" >> measured.txt
.endc
