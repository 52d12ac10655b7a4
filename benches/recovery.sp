biolux-column: recovery of a low code after a full-scale row
* ---------------------------------------------------------------------------
* recovery.sp    code N after code 63, 15 us against 150 us rows
* ---------------------------------------------------------------------------

.param vlogic=1.8
.param code=1

.include ../spice/column.spice
.include models/led.spice
.include models/row_driver.spice
.include models/edge.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Pixel a takes code 63 in the slot at 110 us and code N in the 15 us slot at
* 125 us. Pixel b repeats the pair with a 150 us slot at 155 us, whose current
* is the final value. Code 1 charges the LED and the output node in about
* 10 us from where the dark write left them, so each LED is read 11 us after
* its enable write.

.param tslot=15u
.param tfirst=110u
.param tshort={tfirst + tslot}
.param tsecond={tshort + tslot}
.param tlong={tsecond + tslot}
.param tlonglen=150u
.param tend={tlong + tlonglen}

* the code's bits, high during each code 63 slot
.param bit0={vlogic*(floor(code/1)-2*floor(code/2))}
.param bit1={vlogic*(floor(code/2)-2*floor(code/4))}
.param bit2={vlogic*(floor(code/4)-2*floor(code/8))}
.param bit3={vlogic*(floor(code/8)-2*floor(code/16))}
.param bit4={vlogic*(floor(code/16)-2*floor(code/32))}
.param bit5={vlogic*(floor(code/32)-2*floor(code/64))}

* ---------------------------------------------------------------------------
* 1.8 V inputs through 1 kOhm
* ---------------------------------------------------------------------------

.subckt code_bit out level=0 vlogic=1.8 tshort=125u tsecond=140u tlong=155u
vbit nbit 0 pwl(0 {vlogic} {tshort} {vlogic} {tshort+1n} {level} {tsecond} {level}
+ {tsecond+1n} {vlogic} {tlong} {vlogic} {tlong+1n} {level})
rbit nbit out 1k
.ends code_bit

xcode0 code0 code_bit level={bit0} vlogic={vlogic} tshort={tshort} tsecond={tsecond} tlong={tlong}
xcode1 code1 code_bit level={bit1} vlogic={vlogic} tshort={tshort} tsecond={tsecond} tlong={tlong}
xcode2 code2 code_bit level={bit2} vlogic={vlogic} tshort={tshort} tsecond={tsecond} tlong={tlong}
xcode3 code3 code_bit level={bit3} vlogic={vlogic} tshort={tshort} tsecond={tsecond} tlong={tlong}
xcode4 code4 code_bit level={bit4} vlogic={vlogic} tshort={tshort} tsecond={tsecond} tlong={tlong}
xcode5 code5 code_bit level={bit5} vlogic={vlogic} tshort={tshort} tsecond={tsecond} tlong={tlong}

* pre low from 3 us after each slot's start to 1 us before its end
vpre npre 0 pwl(0 {vlogic}
+ {tfirst+3u} {vlogic} {tfirst+3u+1n} 0 {tshort-1u} 0 {tshort-1u+1n} {vlogic}
+ {tshort+3u} {vlogic} {tshort+3u+1n} 0 {tsecond-1u} 0 {tsecond-1u+1n} {vlogic}
+ {tsecond+3u} {vlogic} {tsecond+3u+1n} 0 {tlong-1u} 0 {tlong-1u+1n} {vlogic}
+ {tlong+3u} {vlogic} {tlong+3u+1n} 0 {tend-1u} 0 {tend-1u+1n} {vlogic})
rpre npre pre 1k

* pwm 1 for the first bit at each slot's end
vpwm npwm 0 pwl(0 0
+ {tshort-1.3u} 0 {tshort-1.3u+1n} {vlogic} {tshort-0.3u} {vlogic} {tshort-0.3u+1n} 0
+ {tsecond-1.3u} 0 {tsecond-1.3u+1n} {vlogic} {tsecond-0.3u} {vlogic} {tsecond-0.3u+1n} 0
+ {tlong-1.3u} 0 {tlong-1.3u+1n} {vlogic} {tlong-0.3u} {vlogic} {tlong-0.3u+1n} 0
+ {tend-1.3u} 0 {tend-1.3u+1n} {vlogic} {tend-0.3u} {vlogic} {tend-0.3u+1n} 0)
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixels, LEDs and row drivers
* ---------------------------------------------------------------------------

xpixel_a vdd 0 col vcas data data_b monl led_a gate_b_a dummy_a col_b_a write_a sel_b_a pixel
xdriver_a gate_b_a dummy_a col_b_a write_a sel_b_a row_driver t0={tfirst} t1={tshort}
vled_a led_a nled_a 0
xled_a nled_a 0 led vf=3.0

xpixel_b vdd 0 col vcas data data_b monl led_b gate_b_b dummy_b col_b_b write_b sel_b_b pixel
xdriver_b gate_b_b dummy_b col_b_b write_b sel_b_b row_driver t0={tsecond} t1={tlong} tlen1={tlonglen}
vled_b led_b nled_b 0
xled_b nled_b 0 led vf=3.0

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* col is read as pre falls (end of the precharge) and 0.1 us before the gate
* sample of each code N slot. The enable write starts 1 us before a slot's end.

.csparam code={code}
.csparam tsecond={tsecond}
.csparam tlong={tlong}
.csparam tend={tend}

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.tran 10n {tend+15u} uic

.control
save i(vled_a) i(vled_b) v(col)
run
let read_a = tsecond + 10u
let read_a_end = read_a + 1u
let read_b = tend + 10u
let read_b_end = read_b + 1u
let pre_a = tsecond - 12u
let pre_b = tlong + 3u
let sample_a = tsecond - 1.6u
let sample_b = tend - 1.6u
meas tran ishort avg i(vled_a) from=$&read_a to=$&read_a_end
meas tran ilong avg i(vled_b) from=$&read_b to=$&read_b_end
meas tran col_pre_short find v(col) at=$&pre_a
meas tran col_end_short find v(col) at=$&sample_a
meas tran col_pre_long find v(col) at=$&pre_b
meas tran col_end_long find v(col) at=$&sample_b
echo "bench recovery" > measured.txt
echo "recovery $&code $&ishort $&ilong" >> measured.txt
echo "col $&col_pre_short $&col_end_short $&col_pre_long $&col_end_long" >> measured.txt
.endc
