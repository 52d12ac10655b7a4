biolux-column: LED current against forward voltage
* ---------------------------------------------------------------------------
* vf_sweep.sp    LED current at code 32 over forward voltage
* ---------------------------------------------------------------------------
* The pixel is programmed once at code 32, as in the vf bench. A source in
* series with a 2.5 V LED then raises the forward voltage in eleven steps of
* 0.1 V, one every 5 us from 130 us, and each current is a 1 us average at
* the end of its step.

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
vled led nled pwl(0 0 130u 0 130.01u 0.1 135u 0.1 135.01u 0.2 140u 0.2 140.01u 0.3
+ 145u 0.3 145.01u 0.4 150u 0.4 150.01u 0.5 155u 0.5 155.01u 0.6 160u 0.6 160.01u 0.7
+ 165u 0.7 165.01u 0.8 170u 0.8 170.01u 0.9 175u 0.9 175.01u 1.0)
xled nled 0 led vf=2.5

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n 180u uic

.control
save i(vled) v(led) v(nled)
run
let vseries = v(led) - v(nled)
echo "bench vf_sweep" > measured.txt
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let tto = 129u + $step*5u
  let tfrom = tto - 1u
  meas tran offset find vseries at=$&tto
  meas tran iled avg i(vled) from=$&tfrom to=$&tto
  let vf = 2.5 + offset
  echo "vf $&vf $&iled" >> measured.txt
end
.endc
