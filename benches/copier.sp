biolux-column: copier error at codes 8 and 63
* ---------------------------------------------------------------------------
* copier.sp    one pixel's LED current against the DAC current
* ---------------------------------------------------------------------------
* The pixel is programmed at code 8 in the slot at 110 us and at code 63 in the
* slot at 140 us. The DAC current is averaged over the 1 us before the gate
* is sampled. Every current is a 1 us average, since a 0 V ammeter between
* capacitors rings from step to step under trapezoidal integration.
* After each slot the LED's forward voltage is stepped from 3.0 V to 2.5 V and
* 3.5 V by a source in series with a 2.5 V LED, and the current is read at each.
* row_edge is the row strobes' edge time, 1 ns unless a run sets it.

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

.param vlogic=1.8
.param row_edge=1n

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

* code 8, then code 63 from 140 us
vcode0 ncode0 0 pwl(0 0 140u 0 140.001u {vlogic})
vcode1 ncode1 0 pwl(0 0 140u 0 140.001u {vlogic})
vcode2 ncode2 0 pwl(0 0 140u 0 140.001u {vlogic})
vcode3 ncode3 0 {vlogic}
vcode4 ncode4 0 pwl(0 0 140u 0 140.001u {vlogic})
vcode5 ncode5 0 pwl(0 0 140u 0 140.001u {vlogic})
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k

* pre low from 3 us to 14 us of each slot, pwm 1 at each slot's end
vpre npre 0 pulse({vlogic} 0 113u 1n 1n 11u 30u 2)
rpre npre pre 1k
vpwm npwm 0 pulse(0 {vlogic} 123.7u 1n 1n 1u 30u 2)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixel, LED and row driver
* ---------------------------------------------------------------------------

xpixel vdd 0 col vcas data data_b monl led prog_gate_b prog_dummy prog_col_b write mon_sel_b pixel
xdriver prog_gate_b prog_dummy prog_col_b write mon_sel_b row_driver t0=110u t1=140u tedge={row_edge}
vled led nled pwl(0 0.5 130u 0.5 130.01u 0 135u 0 135.01u 1.0 140u 1.0 140.01u 0.5 160u 0.5 160.01u 0 165u 0 165.01u 1.0)
xled nled 0 led vf=2.5

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.tran 10n 170u uic

.control
save i(vdac) i(vled) v(vdd) v(xpixel.sd)
run
let vsd = v(vdd) - v(xpixel.sd)
let isink = -i(vdac)
echo "bench copier" > measured.txt
foreach slot 0 1
  let tsample = 110u + $slot*30u + 13.4u
  let tfrom = tsample - 1u
  meas tran idac avg isink from=$&tfrom to=$&tsample
  meas tran vsd_program find vsd at=$&tsample
  let code = 8 + 55*$slot
  foreach step 0 1 2
    let tled = 110u + $slot*30u + 19.5u + $step*5u
    let vf = 3.0 - 0.5*$step + 1.5*($step gt 1)
    let tfrom = tled - 1u
    meas tran iled avg i(vled) from=$&tfrom to=$&tled
    meas tran vsd_display find vsd at=$&tled
    echo "copier $&code $&vf $&idac $&iled $&vsd_program $&vsd_display" >> measured.txt
  end
end
.endc
