biolux-column: copier error with another row's latch written in the slot
* ---------------------------------------------------------------------------
* window.sp    copier error with another row written in the slot
* ---------------------------------------------------------------------------
* Pixel a is programmed at the code in the slot at 110 us and enabled by its
* first bit at the slot's end. Pixel b stands for another row on the same
* column lines. It is programmed at the same code in the slot at 95 us with
* its latch set to 0, and is written with a 1 by one 250 ns pulse at write_at
* from the start of pixel a's slot. pwm rises lead before that pulse, so that
* data and data_b swing by the full supply just before the write. A
* write_at past the end of the run gives the reference.
*
* The DAC current is averaged over the 1 us before the gate is sampled, as in
* the copier bench. At code 1 the LED takes about 10 us to charge its 85 fF
* after the enable write, and longer at fs with the pad's capacitance, so its
* current is averaged over two windows, 12.5 us and 16.5 us after that write.

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

* The added error is a difference of about 0.1 % at code 1, in the charge that
* the gate switch leaves on the held gate. The default charge tolerance of
* 10 fC and reltol=1e-4 scatter that charge by as much as 0.2 % from run to
* run, so both are tightened here.
.option reltol=1e-5 chgtol=1e-18

.param vlogic=1.8
.param code=1
.param write_at=100u
.param lead=50n
.param t0=110u tother=95u tend=143u
.csparam write_at_value={write_at}

* ---------------------------------------------------------------------------
* pwm timing
* ---------------------------------------------------------------------------
* pwm rises for pixel a's first bit at 14.0 us, or lead before the write
* where that comes first. A write after the first bit needs pwm low again,
* so pwm drops at 14.5 us, once the first bit is written, and rises lead
* before the write. Every run thus ends with pwm high, as the reference does.

.param toggle={t0 + write_at - lead}
.param rise={min(toggle, t0 + 14u)}
.param late={toggle > t0 + 14.5u && toggle < tend ? 1 : 0}
.param drop_from={late ? t0 + 14.5u : 1}
.param drop_to={late ? toggle : 1.1}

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

* pre low from 3 us to 14 us of both slots
vpre npre 0 pulse({vlogic} 0 {tother+3u} 1n 1n 11u 15u 2)
rpre npre pre 1k

* pwm high from rise, low again at 32.2 us for the falling data edge
vpwm_bit npwm_bit 0 pwl(0 0 {rise} 0 {rise+1n} {vlogic} {t0+32.2u} {vlogic} {t0+32.2u+1n} 0)
vpwm_drop npwm npwm_bit pwl(0 0 {drop_from} 0 {drop_from+1n} {-vlogic} {drop_to} {-vlogic} {drop_to+1n} 0)
rpwm npwm pwm 1k

vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixel a, programmed in the slot at 110 us
* ---------------------------------------------------------------------------

xpixel vdd 0 col vcas data data_b monl led prog_gate_b prog_dummy prog_col_b write mon_sel_b pixel
xdriver prog_gate_b prog_dummy prog_col_b write mon_sel_b row_driver t0={t0} tedge=10n
vled led nled 0
xled nled 0 led vf=3.0

* ---------------------------------------------------------------------------
* Pixel b, the other row
* ---------------------------------------------------------------------------
* Its strobes come from a row driver with a slot at 95 us, but its latch is
* written from the deck: a 0 at that slot's start, then the 1 at write_at.
* The driver's own write output drives nothing. The slot lies inside the
* power-up time, which does no harm, since pixel b's current is not measured
* and the bias has settled by 45 us at every corner.

xother vdd 0 col vcas data data_b monl led_other gate_b_other dummy_other col_b_other write_other
+ sel_b_other pixel
xdriver_other gate_b_other dummy_other col_b_other write_unused sel_b_other row_driver t0={tother} tedge=10n
vwrite_other nwrite_other 0 pwl(0 0
+ {tother+50n} 0 {tother+60n} {vdd} {tother+300n} {vdd} {tother+310n} 0
+ {t0+write_at} 0 {t0+write_at+10n} {vdd} {t0+write_at+250n} {vdd} {t0+write_at+260n} 0)
rwrite_other nwrite_other write_other 1k
xled_other led_other 0 led vf=3.0

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n {tend} uic

.control
save i(vdac) i(vled) v(vdd) v(vddl) v(pwm) v(data) v(data_b) v(xother.q) v(xpixel.q) v(ncode0) v(ncode1) v(ncode2) v(ncode3) v(ncode4) v(ncode5)
run
let applied = (v(ncode0) + 2*v(ncode1) + 4*v(ncode2) + 8*v(ncode3) + 16*v(ncode4) + 32*v(ncode5))/v(vddl)
meas tran code_applied find applied at=120u
let isink = -i(vdac)
let data_level = v(data)/v(vdd)
let data_b_level = v(data_b)/v(vdd)
let q_other = v(xother.q)/v(vdd)
let q_own = v(xpixel.q)/v(vdd)

* currents
meas tran idac avg isink from=122.4u to=123.4u
meas tran iled_early avg i(vled) from=136.5u to=137.5u
meas tran iled_late avg i(vled) from=140.5u to=141.5u

* data edges, from pwm at half vlogic to 95 % of the swing
meas tran vlogic_level find v(vddl) at=109u
let half = vlogic_level/2
meas tran data_rise trig v(pwm) val=$&half rise=1 td=110u targ data_level val=0.95 rise=1 td=110u
meas tran data_b_fall trig v(pwm) val=$&half rise=1 td=110u targ data_b_level val=0.05 fall=1 td=110u
meas tran data_fall trig v(pwm) val=$&half fall=1 td=142u targ data_level val=0.05 fall=1 td=142u
meas tran data_b_rise trig v(pwm) val=$&half fall=1 td=142u targ data_b_level val=0.95 rise=1 td=142u

* latches, as fractions of vdd
meas tran other_before find q_other at=109.9u
meas tran other_after find q_other at=141.5u
meas tran own_after find q_own at=141.5u

echo "bench window" > measured.txt
echo "window $&code_applied $&write_at_value $&idac $&iled_early $&iled_late $&data_rise $&data_b_fall $&data_fall $&data_b_rise $&other_before $&other_after $&own_after" >> measured.txt
let error_pct = 100*(iled_late - idac)/idac
let drift_pct = 100*(iled_late - iled_early)/iled_late
print error_pct drift_pct
.endc
