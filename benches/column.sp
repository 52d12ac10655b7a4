biolux-column: sixteen pixels at code 32, then three bit-planes
* ---------------------------------------------------------------------------
* column.sp    whole column at code 32 with PWM bit-planes
* ---------------------------------------------------------------------------
* Sixteen 15 us row slots program every pixel at code 32 and write a 1 into
* each latch at the end of its slot. Three bit-planes then rewrite the latches
* with odd rows, even rows and the upper half on. The supplies ramp up in
* 1 us from a cold start (no operating point) and the first slot starts at
* 110 us, after the power-up time. Raw measures go to
* measured.txt, and figures.tcl turns them into the bench's figures.

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice

.param vlogic=1.8
.param tstart=110u tslot=15u tplane_a=360u tplane_b=375u tplane_c=390u tpitch=0.6u

* ---------------------------------------------------------------------------
* Supplies and bias reference
* ---------------------------------------------------------------------------

vsupply vdd 0 pwl(0 0 1u {vdd})
vsupply_logic vddl 0 pwl(0 0 1u {vlogic})
vsupply_ref nref 0 pwl(0 0 1u {vdd})
iref nref iref 1u

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

* code 32
vcode0 ncode0 0 0
vcode1 ncode1 0 0
vcode2 ncode2 0 0
vcode3 ncode3 0 0
vcode4 ncode4 0 0
vcode5 ncode5 0 {vlogic}
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k

* pre is low from 3 us to 14 us of each slot
vpre npre 0 pulse({vlogic} 0 {tstart+3u} 1n 1n 11u {tslot} 16)
rpre npre pre 1k

* pwm: the first bit at the end of each slot, then planes A, B and C
vpwm_slot npwm0 0 pulse(0 {vlogic} {tstart+13.7u} 1n 1n 1u {tslot} 16)
vpwm_a npwm1 npwm0 pulse(0 {vlogic} {tplane_a+0.5u} 1n 1n 0.6u 1.2u 8)
vpwm_b npwm2 npwm1 pulse(0 {vlogic} {tplane_b-0.1u} 1n 1n 0.6u 1.2u 8)
vpwm_c npwm npwm2 pulse(0 {vlogic} {tplane_c-0.1u} 1n 1n 4.8u 1 1)
rpwm npwm pwm 1k

* display mode
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0
vmon mon 0 2.5

* ---------------------------------------------------------------------------
* Column, LEDs and row drivers
* ---------------------------------------------------------------------------
* Forward voltages spread over 2.5 to 3.5 V in bit-reversed order.

xcolumn vdd vddl 0 iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon
+ prog_gate_b0 prog_gate_b1 prog_gate_b2 prog_gate_b3 prog_gate_b4 prog_gate_b5 prog_gate_b6 prog_gate_b7 prog_gate_b8 prog_gate_b9 prog_gate_b10 prog_gate_b11 prog_gate_b12 prog_gate_b13 prog_gate_b14 prog_gate_b15
+ prog_dummy0 prog_dummy1 prog_dummy2 prog_dummy3 prog_dummy4 prog_dummy5 prog_dummy6 prog_dummy7 prog_dummy8 prog_dummy9 prog_dummy10 prog_dummy11 prog_dummy12 prog_dummy13 prog_dummy14 prog_dummy15
+ prog_col_b0 prog_col_b1 prog_col_b2 prog_col_b3 prog_col_b4 prog_col_b5 prog_col_b6 prog_col_b7 prog_col_b8 prog_col_b9 prog_col_b10 prog_col_b11 prog_col_b12 prog_col_b13 prog_col_b14 prog_col_b15
+ write0 write1 write2 write3 write4 write5 write6 write7 write8 write9 write10 write11 write12 write13 write14 write15
+ mon_sel_b0 mon_sel_b1 mon_sel_b2 mon_sel_b3 mon_sel_b4 mon_sel_b5 mon_sel_b6 mon_sel_b7 mon_sel_b8 mon_sel_b9 mon_sel_b10 mon_sel_b11 mon_sel_b12 mon_sel_b13 mon_sel_b14 mon_sel_b15
+ led0 led1 led2 led3 led4 led5 led6 led7 led8 led9 led10 led11 led12 led13 led14 led15
+ column

vled0 led0 nled0 0
xled0 nled0 0 led vf=2.5000
vled1 led1 nled1 0
xled1 nled1 0 led vf=3.0333
vled2 led2 nled2 0
xled2 nled2 0 led vf=2.7667
vled3 led3 nled3 0
xled3 nled3 0 led vf=3.3000
vled4 led4 nled4 0
xled4 nled4 0 led vf=2.6333
vled5 led5 nled5 0
xled5 nled5 0 led vf=3.1667
vled6 led6 nled6 0
xled6 nled6 0 led vf=2.9000
vled7 led7 nled7 0
xled7 nled7 0 led vf=3.4333
vled8 led8 nled8 0
xled8 nled8 0 led vf=2.5667
vled9 led9 nled9 0
xled9 nled9 0 led vf=3.1000
vled10 led10 nled10 0
xled10 nled10 0 led vf=2.8333
vled11 led11 nled11 0
xled11 nled11 0 led vf=3.3667
vled12 led12 nled12 0
xled12 nled12 0 led vf=2.7000
vled13 led13 nled13 0
xled13 nled13 0 led vf=3.2333
vled14 led14 nled14 0
xled14 nled14 0 led vf=2.9667
vled15 led15 nled15 0
xled15 nled15 0 led vf=3.5000

xdriver0 prog_gate_b0 prog_dummy0 prog_col_b0 write0 mon_sel_b0 row_driver
+ t0={tstart+0*tslot} tw1={tplane_a+0*tpitch} tw2={tplane_b+0*tpitch} tw3={tplane_c+0*tpitch}
xdriver1 prog_gate_b1 prog_dummy1 prog_col_b1 write1 mon_sel_b1 row_driver
+ t0={tstart+1*tslot} tw1={tplane_a+1*tpitch} tw2={tplane_b+1*tpitch} tw3={tplane_c+1*tpitch}
xdriver2 prog_gate_b2 prog_dummy2 prog_col_b2 write2 mon_sel_b2 row_driver
+ t0={tstart+2*tslot} tw1={tplane_a+2*tpitch} tw2={tplane_b+2*tpitch} tw3={tplane_c+2*tpitch}
xdriver3 prog_gate_b3 prog_dummy3 prog_col_b3 write3 mon_sel_b3 row_driver
+ t0={tstart+3*tslot} tw1={tplane_a+3*tpitch} tw2={tplane_b+3*tpitch} tw3={tplane_c+3*tpitch}
xdriver4 prog_gate_b4 prog_dummy4 prog_col_b4 write4 mon_sel_b4 row_driver
+ t0={tstart+4*tslot} tw1={tplane_a+4*tpitch} tw2={tplane_b+4*tpitch} tw3={tplane_c+4*tpitch}
xdriver5 prog_gate_b5 prog_dummy5 prog_col_b5 write5 mon_sel_b5 row_driver
+ t0={tstart+5*tslot} tw1={tplane_a+5*tpitch} tw2={tplane_b+5*tpitch} tw3={tplane_c+5*tpitch}
xdriver6 prog_gate_b6 prog_dummy6 prog_col_b6 write6 mon_sel_b6 row_driver
+ t0={tstart+6*tslot} tw1={tplane_a+6*tpitch} tw2={tplane_b+6*tpitch} tw3={tplane_c+6*tpitch}
xdriver7 prog_gate_b7 prog_dummy7 prog_col_b7 write7 mon_sel_b7 row_driver
+ t0={tstart+7*tslot} tw1={tplane_a+7*tpitch} tw2={tplane_b+7*tpitch} tw3={tplane_c+7*tpitch}
xdriver8 prog_gate_b8 prog_dummy8 prog_col_b8 write8 mon_sel_b8 row_driver
+ t0={tstart+8*tslot} tw1={tplane_a+8*tpitch} tw2={tplane_b+8*tpitch} tw3={tplane_c+8*tpitch}
xdriver9 prog_gate_b9 prog_dummy9 prog_col_b9 write9 mon_sel_b9 row_driver
+ t0={tstart+9*tslot} tw1={tplane_a+9*tpitch} tw2={tplane_b+9*tpitch} tw3={tplane_c+9*tpitch}
xdriver10 prog_gate_b10 prog_dummy10 prog_col_b10 write10 mon_sel_b10 row_driver
+ t0={tstart+10*tslot} tw1={tplane_a+10*tpitch} tw2={tplane_b+10*tpitch} tw3={tplane_c+10*tpitch}
xdriver11 prog_gate_b11 prog_dummy11 prog_col_b11 write11 mon_sel_b11 row_driver
+ t0={tstart+11*tslot} tw1={tplane_a+11*tpitch} tw2={tplane_b+11*tpitch} tw3={tplane_c+11*tpitch}
xdriver12 prog_gate_b12 prog_dummy12 prog_col_b12 write12 mon_sel_b12 row_driver
+ t0={tstart+12*tslot} tw1={tplane_a+12*tpitch} tw2={tplane_b+12*tpitch} tw3={tplane_c+12*tpitch}
xdriver13 prog_gate_b13 prog_dummy13 prog_col_b13 write13 mon_sel_b13 row_driver
+ t0={tstart+13*tslot} tw1={tplane_a+13*tpitch} tw2={tplane_b+13*tpitch} tw3={tplane_c+13*tpitch}
xdriver14 prog_gate_b14 prog_dummy14 prog_col_b14 write14 mon_sel_b14 row_driver
+ t0={tstart+14*tslot} tw1={tplane_a+14*tpitch} tw2={tplane_b+14*tpitch} tw3={tplane_c+14*tpitch}
xdriver15 prog_gate_b15 prog_dummy15 prog_col_b15 write15 mon_sel_b15 row_driver
+ t0={tstart+15*tslot} tw1={tplane_a+15*tpitch} tw2={tplane_b+15*tpitch} tw3={tplane_c+15*tpitch}

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n 405u uic

.control
save i(vsupply) i(vsupply_logic) v(pwm) v(vddl) i(vled0) i(vled1) i(vled2) i(vled3) i(vled4) i(vled5) i(vled6) i(vled7) i(vled8) i(vled9) i(vled10) i(vled11) i(vled12) i(vled13) i(vled14) i(vled15)
run
echo "bench column" > measured.txt

* all on, after the last slot
meas tran vlogic_level find v(vddl) at=350u
echo "vlogic $&vlogic_level" >> measured.txt
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tw = 110u + $r*15u + 14.25u
  meas tran written find v(pwm) at=$&tw
  meas tran iled avg i(vled$r) from=354u to=355u
  echo "state 0 $r $&written $&iled" >> measured.txt
end

* bit-planes, each read 12 us after its first write
foreach plane 1 2 3
  let tp = 345u + $plane*15u
  let tc = tp + 12u
  let tfrom = tc - 0.5u
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tw = tp + $r*0.6u + 0.2u
    meas tran written find v(pwm) at=$&tw
    meas tran iled avg i(vled$r) from=$&tfrom to=$&tc
    echo "state $plane $r $&written $&iled" >> measured.txt
  end
end

* supply currents between the last slot and the first plane
meas tran ivdd avg i(vsupply) from=351u to=359u
meas tran ivddl avg i(vsupply_logic) from=351u to=359u
echo "supply $&ivdd $&ivddl" >> measured.txt
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran iavg avg i(vled$r) from=351u to=359u
  echo "ledavg $r $&iavg" >> measured.txt
end
.endc

