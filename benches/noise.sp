biolux-column: programming noise on the storage node
* ---------------------------------------------------------------------------
* noise.sp    .noise of the pixel while its row is programmed
* ---------------------------------------------------------------------------
* The pixel is held in the DAC-only phase of its row: gate and column
* switches on, dummy off, precharge off, the DAC at the code. The supplies
* are constant, since .noise starts from an operating point. write is held
* high with pwm low so that the latch has one state and the LED is dark.
* itest carries no current and serves as the input of .noise and of the .ac
* run that gives the impedance of the diode-connected source at the gate.
* Bit k of the code is floor(code/2^k) - 2*floor(code/2^(k+1)).

.include ../spice/column.spice
.include models/led.spice

.param vlogic=1.8
.param code=8

* ---------------------------------------------------------------------------
* Supplies, reference and column edge
* ---------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vsupply_logic vddl 0 {vlogic}
vsupply_ref nref 0 {vdd}
iref nref iref 1u
vmon mon 0 2.5

xedge vdd vddl 0 iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon dac_out col
+ vcas data data_b monl column_edge
vdac dac_out col 0
xlines 0 col vcas data data_b monl column_lines
cload col 0 1p
itest 0 col dc 0 ac 1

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
vpre npre 0 0
rpre npre pre 1k
vpwm npwm 0 0
rpwm npwm pwm 1k
vtest_in ntest 0 0
rtest ntest test 1k
vvtest vtest 0 3.0

* ---------------------------------------------------------------------------
* Pixel in its programming phase, LED and row strobes
* ---------------------------------------------------------------------------

xpixel vdd 0 col vcas data data_b monl led prog_gate_b prog_dummy prog_col_b write mon_sel_b pixel
vgate ngate 0 0
vdummy ndummy 0 {vdd}
vcolumn ncolumn 0 0
vwrite nwrite 0 {vdd}
vselect nselect 0 {vdd}
rgate ngate prog_gate_b 1k
rdummy ndummy prog_dummy 1k
rcolumn ncolumn prog_col_b 1k
rwrite nwrite write 1k
rselect nselect mon_sel_b 1k
vled led nled 0
xled nled 0 led vf=3.0

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* The density is written from 1 Hz to 10 GHz, well past the storage node's
* bandwidth, and integrated by benches/noise.tcl.

.control
op
let idac = -i(vdac)
let applied = (v(ncode0) + 2*v(ncode1) + 4*v(ncode2) + 8*v(ncode3) + 16*v(ncode4) + 32*v(ncode5))/v(vddl)
let vgate = v(xpixel.g)
echo "bench noise" > measured.txt
echo "operating $&applied $&idac $&vgate" >> measured.txt

ac lin 1 1 1
let impedance = mag(v(xpixel.g))
echo "impedance $&impedance" >> measured.txt

noise v(xpixel.g) itest dec 20 1 10g
setplot noise1
wrdata noise.data onoise_spectrum
setplot noise2
let total_v = onoise_total
echo "total $&total_v" >> measured.txt
print total_v
.endc
