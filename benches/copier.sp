biolux-column: copier error at codes 8, 63 and 1, with writes of another row
* ---------------------------------------------------------------------------
* copier.sp    one pixel's LED current against the DAC current
* ---------------------------------------------------------------------------

* row strobes at the worst timing that the datasheet allows
.param row_edge=10n
.param row_write=250n
.param row_delay=4n

* write windows of the other rows, from the slot's start (document "Write
* window of a row slot"): the early window ends 5.26 us into the slot, in the
* DAC-only phase, and the late window opens 50 ns after prog_dummy has
* finished falling
.param tearly=5.26u
.param tlate={13.5u + 2*row_edge + row_delay + 50n}

.param vlogic=1.8

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* The pixel is programmed at code 8 in the slot at 110 us, at code 63 at
* 140 us and at code 1 at 170 us. In each slot a second pixel on the same
* column lines is written once at the end of the early window and once at the
* start of the late window, and pwm toggles 50 ns before each of these writes,
* so that data, data_b and that pixel's latch all swing 5 V. The second pixel
* is set to 0 at 100 us, so the early write flips it to 1 and the late write
* back to 0.
*
* The DAC current is averaged over the 1 us before the gate is sampled. After
* each slot the LED's forward voltage is stepped from 3.0 V to 2.5 V and
* 3.5 V by a source in series with a 2.5 V LED, and the LED current is read
* over two 1 us windows at each step, so that a reading still moving is seen.
* Every current is a 1 us average, since a 0 V ammeter between capacitors
* rings from step to step under trapezoidal integration.

.param tlead=50n
.param tearly_write={tearly - row_write - row_edge}
.param tdone={tlate + row_write + row_edge}
.csparam tearly_write={tearly_write}
.csparam tlate={tlate}
.csparam tlead={tlead}
.csparam row_write={row_write}
.csparam row_edge={row_edge}

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

* code 8, then code 63 from 140 us and code 1 from 170 us
vcode0 ncode0 0 pwl(0 0 140u 0 140.001u {vlogic})
vcode1 ncode1 0 pwl(0 0 140u 0 140.001u {vlogic} 170u {vlogic} 170.001u 0)
vcode2 ncode2 0 pwl(0 0 140u 0 140.001u {vlogic} 170u {vlogic} 170.001u 0)
vcode3 ncode3 0 pwl(0 {vlogic} 170u {vlogic} 170.001u 0)
vcode4 ncode4 0 pwl(0 0 140u 0 140.001u {vlogic} 170u {vlogic} 170.001u 0)
vcode5 ncode5 0 pwl(0 0 140u 0 140.001u {vlogic} 170u {vlogic} 170.001u 0)
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k

* pre low from 3 us to 14 us of each slot
vpre npre 0 pulse({vlogic} 0 113u 1n 1n 11u 30u 3)
rpre npre pre 1k

* pwm 1 for the early write, 0 for the late write, 1 for the row's first bit
vpwm_early npwm0 0 pulse(0 {vlogic} {110u + tearly_write - tlead} 1n 1n {tlate - tearly_write - 1n} 30u 3)
vpwm_bit npwm npwm0 pulse(0 {vlogic} {110u + tdone} 1n 1n {14.7u - tdone - 1n} 30u 3)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixel, LED and row driver
* ---------------------------------------------------------------------------

xpixel vdd 0 col vcas data data_b monl led prog_gate_b prog_dummy prog_col_b write mon_sel_b pixel
xdriver prog_gate_b prog_dummy prog_col_b write mon_sel_b row_driver t0=110u t1=140u t2=170u
+ tedge={row_edge} twrite={row_write} tdelay={row_delay}
vled led nled pwl(0 0.5 130u 0.5 130.01u 0 135u 0 135.01u 1.0 140u 1.0 140.01u 0.5 160u 0.5 160.01u 0
+ 165u 0 165.01u 1.0 170u 1.0 170.01u 0.5 190u 0.5 190.01u 0 195u 0 195.01u 1.0)
xled nled 0 led vf=2.5

* ---------------------------------------------------------------------------
* Second pixel, written only
* ---------------------------------------------------------------------------
* Its gate and column switches stay off and it is never selected.

xother vdd 0 col vcas data data_b monl led_other gate_b_other dummy_other col_b_other write_other
+ sel_b_other pixel
xled_other led_other 0 led vf=3.0
vidle nidle 0 {vdd}
rgate_other nidle gate_b_other 1k
rdummy_other 0 dummy_other 1k
rcol_other nidle col_b_other 1k
rsel_other nidle sel_b_other 1k
vwrite_set nwrite_set 0 pulse(0 {vdd} 100u {row_edge} {row_edge} {row_write - row_edge} 1 1)
vwrite_early nwrite_early nwrite_set pulse(0 {vdd} {110u + tearly_write} {row_edge} {row_edge}
+ {row_write - row_edge} 30u 3)
vwrite_late nwrite_other nwrite_early pulse(0 {vdd} {110u + tlate} {row_edge} {row_edge}
+ {row_write - row_edge} 30u 3)
rwrite_other nwrite_other write_other 1k

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n 200u uic

.control
save i(vdac) i(vled) v(vdd) v(xpixel.sd) v(data) v(data_b) v(xother.q)
run
let vsd = v(vdd) - v(xpixel.sd)
let isink = -i(vdac)
echo "bench copier" > measured.txt
foreach slot 0 1 2
  let tslot = 110u + $slot*30u
  let code = 8 + 55*($slot eq 1) - 7*($slot eq 2)

  let tsample = tslot + 13.4u
  let tfrom = tsample - 1u
  meas tran idac avg isink from=$&tfrom to=$&tsample
  meas tran vsd_program find vsd at=$&tsample
  foreach step 0 1 2
    let tled = tslot + 19.5u + $step*5u
    let vf = 3.0 - 0.5*$step + 1.5*($step gt 1)
    let tfrom = tled - 1u
    let tbefore = tled - 2u
    meas tran iled avg i(vled) from=$&tfrom to=$&tled
    meas tran iled_before avg i(vled) from=$&tbefore to=$&tfrom
    meas tran vsd_display find vsd at=$&tled
    echo "copier $&code $&vf $&idac $&iled $&vsd_program $&vsd_display" >> measured.txt
    echo "settled $&code $&vf $&iled_before $&iled" >> measured.txt
  end

  * the second pixel's writes: levels before pwm toggles, at the end of the
  * write and after it
  foreach window 0 1
    let tstart = tslot + tearly_write + $window*(tlate - tearly_write)
    let ttoggle = tstart - tlead - 10n
    let tend = tstart + row_write
    let tafter = tend + row_edge + 100n
    meas tran supply find v(vdd) at=$&tend
    meas tran data_before find v(data) at=$&ttoggle
    meas tran data_end find v(data) at=$&tend
    meas tran data_b_before find v(data_b) at=$&ttoggle
    meas tran data_b_end find v(data_b) at=$&tend
    meas tran q_before find v(xother.q) at=$&ttoggle
    meas tran q_after find v(xother.q) at=$&tafter
    echo "write $&code $window $&supply $&data_before $&data_end $&data_b_before $&data_b_end $&q_before $&q_after" >> measured.txt
  end
end
.endc
