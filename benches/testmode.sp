biolux-column: test mode run by the sequencer's logic
* ---------------------------------------------------------------------------
* testmode.sp    test-mode run driven by the sequencer
* ---------------------------------------------------------------------------
* The sequencer (rtl/test_sequencer.sv) runs in Icarus through d_cosim, with
* the row decode of benches/testmode_top.sv, compiled by make logic. Reset
* is released at 5 us, so the first row slot starts 100 us later. Each
* measure strobe is read as the tester would, averaging the monitor current
* over the strobe, against the current into the supply pin of the pixel whose
* mon_sel_b is low. No LED is bonded.

.include ../spice/column.spice

.param vlogic=1.8
.param tstop=1095u

* ---------------------------------------------------------------------------
* Supplies, reference and tester
* ---------------------------------------------------------------------------

vsupply vdd 0 pwl(0 0 1u {vdd})
vsupply_logic vddl 0 pwl(0 0 1u {vlogic})
vsupply_ref nref 0 pwl(0 0 1u {vdd})
iref nref iref 1u
vmon mon 0 2.5
vvtest vtest 0 3.0

* one ammeter in each pixel's supply
vpixel0 vdd vdd_pixel0 0
vpixel1 vdd vdd_pixel1 0
vpixel2 vdd vdd_pixel2 0
vpixel3 vdd vdd_pixel3 0
vpixel4 vdd vdd_pixel4 0
vpixel5 vdd vdd_pixel5 0
vpixel6 vdd vdd_pixel6 0
vpixel7 vdd vdd_pixel7 0
vpixel8 vdd vdd_pixel8 0
vpixel9 vdd vdd_pixel9 0
vpixel10 vdd vdd_pixel10 0
vpixel11 vdd vdd_pixel11 0
vpixel12 vdd vdd_pixel12 0
vpixel13 vdd vdd_pixel13 0
vpixel14 vdd vdd_pixel14 0
vpixel15 vdd vdd_pixel15 0

* ---------------------------------------------------------------------------
* Reset, start and codes
* ---------------------------------------------------------------------------
* The 10 MHz clock runs inside benches/testmode_top.sv.
* codes by row: 0 8, 1 63, 2 16, 3 48, 4 32, 5 8, 6 63, 7 24, 8 40, 9 56, 10 12, 11 32, 12 63, 13 8, 14 20, 15 44

vreset nreset 0 pwl(0 0 5u 0 5.001u {vlogic})
vstart nstart 0 pwl(0 0 6u 0 6.001u {vlogic})
vone none 0 {vlogic}
vzero nzero 0 0
* A threshold band would pass each edge through unknown, which Verilog counts
* as an edge of its own, so both thresholds are at mid-supply.
abridge_in [nreset nstart none nzero] [d_reset d_start d_one d_zero] logic_in
.model logic_in adc_bridge(in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=1n fall_delay=1n)

* ---------------------------------------------------------------------------
* Sequencer and row decode
* ---------------------------------------------------------------------------

asequencer [d_reset d_start
+ d_one d_zero d_one d_one d_zero d_zero
+ d_zero d_one d_zero d_one d_zero d_zero
+ d_zero d_zero d_one d_zero d_zero d_zero
+ d_one d_one d_one d_one d_one d_one
+ d_one d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_one d_one d_zero d_zero
+ d_one d_one d_one d_zero d_zero d_zero
+ d_one d_zero d_one d_zero d_zero d_zero
+ d_zero d_one d_one d_zero d_zero d_zero
+ d_one d_one d_one d_one d_one d_one
+ d_zero d_zero d_one d_zero d_zero d_zero
+ d_one d_zero d_zero d_zero d_zero d_zero
+ d_one d_one d_zero d_zero d_zero d_zero
+ d_zero d_one d_zero d_zero d_zero d_zero
+ d_one d_one d_one d_one d_one d_one
+ d_zero d_zero d_one d_zero d_zero d_zero
+ ] [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_pre d_pwm d_test d_measure d_done
+ d_gate15 d_gate14 d_gate13 d_gate12 d_gate11 d_gate10 d_gate9 d_gate8 d_gate7 d_gate6 d_gate5 d_gate4 d_gate3 d_gate2 d_gate1 d_gate0
+ d_dummy15 d_dummy14 d_dummy13 d_dummy12 d_dummy11 d_dummy10 d_dummy9 d_dummy8 d_dummy7 d_dummy6 d_dummy5 d_dummy4 d_dummy3 d_dummy2 d_dummy1 d_dummy0
+ d_col15 d_col14 d_col13 d_col12 d_col11 d_col10 d_col9 d_col8 d_col7 d_col6 d_col5 d_col4 d_col3 d_col2 d_col1 d_col0
+ d_write15 d_write14 d_write13 d_write12 d_write11 d_write10 d_write9 d_write8 d_write7 d_write6 d_write5 d_write4 d_write3 d_write2 d_write1 d_write0
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ ] sequencer
* Icarus cannot step back. Its outputs are held 20 ns, two maximum steps, so
* that none lands inside an analog step that ngspice must then shorten.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/testmode.vvp"] delay=20n

* ---------------------------------------------------------------------------
* 1.8 V outputs through 1 kOhm
* ---------------------------------------------------------------------------

abridge_logic [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_pre d_pwm d_test d_measure d_done]
+ [ncode5 ncode4 ncode3 ncode2 ncode1 ncode0 npre npwm ntest measure done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vlogic} out_undef=0 t_rise=1n t_fall=1n)
rcode0 ncode0 code0 1k
rcode1 ncode1 code1 1k
rcode2 ncode2 code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode4 code4 1k
rcode5 ncode5 code5 1k
rpre npre pre 1k
rpwm npwm pwm 1k
rtest ntest test 1k

* ---------------------------------------------------------------------------
* Row drivers
* ---------------------------------------------------------------------------
* 0 to 5 V strobes with 10 ns edges through the driver's 1 kOhm, and writes
* cut to 250 ns by benches/testmode_top.sv, the datasheet's limits. Undecided
* outputs before reset give the idle level of each strobe.

abridge_gate [d_gate0 d_gate1 d_gate2 d_gate3 d_gate4 d_gate5 d_gate6 d_gate7 d_gate8 d_gate9 d_gate10 d_gate11 d_gate12 d_gate13 d_gate14 d_gate15]
+ [ngate0 ngate1 ngate2 ngate3 ngate4 ngate5 ngate6 ngate7 ngate8 ngate9 ngate10 ngate11 ngate12 ngate13 ngate14 ngate15] row_high
abridge_dummy [d_dummy0 d_dummy1 d_dummy2 d_dummy3 d_dummy4 d_dummy5 d_dummy6 d_dummy7 d_dummy8 d_dummy9 d_dummy10 d_dummy11 d_dummy12 d_dummy13 d_dummy14 d_dummy15]
+ [ndummy0 ndummy1 ndummy2 ndummy3 ndummy4 ndummy5 ndummy6 ndummy7 ndummy8 ndummy9 ndummy10 ndummy11 ndummy12 ndummy13 ndummy14 ndummy15] row_low
abridge_col [d_col0 d_col1 d_col2 d_col3 d_col4 d_col5 d_col6 d_col7 d_col8 d_col9 d_col10 d_col11 d_col12 d_col13 d_col14 d_col15]
+ [ncol0 ncol1 ncol2 ncol3 ncol4 ncol5 ncol6 ncol7 ncol8 ncol9 ncol10 ncol11 ncol12 ncol13 ncol14 ncol15] row_high
abridge_write [d_write0 d_write1 d_write2 d_write3 d_write4 d_write5 d_write6 d_write7 d_write8 d_write9 d_write10 d_write11 d_write12 d_write13 d_write14 d_write15]
+ [nwrite0 nwrite1 nwrite2 nwrite3 nwrite4 nwrite5 nwrite6 nwrite7 nwrite8 nwrite9 nwrite10 nwrite11 nwrite12 nwrite13 nwrite14 nwrite15] row_low
abridge_sel [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15]
+ [nsel0 nsel1 nsel2 nsel3 nsel4 nsel5 nsel6 nsel7 nsel8 nsel9 nsel10 nsel11 nsel12 nsel13 nsel14 nsel15] row_high
.model row_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=10n t_fall=10n)
.model row_low dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10n t_fall=10n)
rgate0 ngate0 prog_gate_b0 1k
rdummy0 ndummy0 prog_dummy0 1k
rcol0 ncol0 prog_col_b0 1k
rwrite0 nwrite0 write0 1k
rsel0 nsel0 mon_sel_b0 1k
rgate1 ngate1 prog_gate_b1 1k
rdummy1 ndummy1 prog_dummy1 1k
rcol1 ncol1 prog_col_b1 1k
rwrite1 nwrite1 write1 1k
rsel1 nsel1 mon_sel_b1 1k
rgate2 ngate2 prog_gate_b2 1k
rdummy2 ndummy2 prog_dummy2 1k
rcol2 ncol2 prog_col_b2 1k
rwrite2 nwrite2 write2 1k
rsel2 nsel2 mon_sel_b2 1k
rgate3 ngate3 prog_gate_b3 1k
rdummy3 ndummy3 prog_dummy3 1k
rcol3 ncol3 prog_col_b3 1k
rwrite3 nwrite3 write3 1k
rsel3 nsel3 mon_sel_b3 1k
rgate4 ngate4 prog_gate_b4 1k
rdummy4 ndummy4 prog_dummy4 1k
rcol4 ncol4 prog_col_b4 1k
rwrite4 nwrite4 write4 1k
rsel4 nsel4 mon_sel_b4 1k
rgate5 ngate5 prog_gate_b5 1k
rdummy5 ndummy5 prog_dummy5 1k
rcol5 ncol5 prog_col_b5 1k
rwrite5 nwrite5 write5 1k
rsel5 nsel5 mon_sel_b5 1k
rgate6 ngate6 prog_gate_b6 1k
rdummy6 ndummy6 prog_dummy6 1k
rcol6 ncol6 prog_col_b6 1k
rwrite6 nwrite6 write6 1k
rsel6 nsel6 mon_sel_b6 1k
rgate7 ngate7 prog_gate_b7 1k
rdummy7 ndummy7 prog_dummy7 1k
rcol7 ncol7 prog_col_b7 1k
rwrite7 nwrite7 write7 1k
rsel7 nsel7 mon_sel_b7 1k
rgate8 ngate8 prog_gate_b8 1k
rdummy8 ndummy8 prog_dummy8 1k
rcol8 ncol8 prog_col_b8 1k
rwrite8 nwrite8 write8 1k
rsel8 nsel8 mon_sel_b8 1k
rgate9 ngate9 prog_gate_b9 1k
rdummy9 ndummy9 prog_dummy9 1k
rcol9 ncol9 prog_col_b9 1k
rwrite9 nwrite9 write9 1k
rsel9 nsel9 mon_sel_b9 1k
rgate10 ngate10 prog_gate_b10 1k
rdummy10 ndummy10 prog_dummy10 1k
rcol10 ncol10 prog_col_b10 1k
rwrite10 nwrite10 write10 1k
rsel10 nsel10 mon_sel_b10 1k
rgate11 ngate11 prog_gate_b11 1k
rdummy11 ndummy11 prog_dummy11 1k
rcol11 ncol11 prog_col_b11 1k
rwrite11 nwrite11 write11 1k
rsel11 nsel11 mon_sel_b11 1k
rgate12 ngate12 prog_gate_b12 1k
rdummy12 ndummy12 prog_dummy12 1k
rcol12 ncol12 prog_col_b12 1k
rwrite12 nwrite12 write12 1k
rsel12 nsel12 mon_sel_b12 1k
rgate13 ngate13 prog_gate_b13 1k
rdummy13 ndummy13 prog_dummy13 1k
rcol13 ncol13 prog_col_b13 1k
rwrite13 nwrite13 write13 1k
rsel13 nsel13 mon_sel_b13 1k
rgate14 ngate14 prog_gate_b14 1k
rdummy14 ndummy14 prog_dummy14 1k
rcol14 ncol14 prog_col_b14 1k
rwrite14 nwrite14 write14 1k
rsel14 nsel14 mon_sel_b14 1k
rgate15 ngate15 prog_gate_b15 1k
rdummy15 ndummy15 prog_dummy15 1k
rcol15 ncol15 prog_col_b15 1k
rwrite15 nwrite15 write15 1k
rsel15 nsel15 mon_sel_b15 1k

* ---------------------------------------------------------------------------
* Column edge, column lines and pixels
* ---------------------------------------------------------------------------

xedge vdd vddl 0 iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon col col
+ vcas data data_b monl column_edge
xlines 0 col vcas data data_b monl column_lines
cload col 0 1p

xpixel0 vdd_pixel0 0 col vcas data data_b monl led0 prog_gate_b0 prog_dummy0 prog_col_b0 write0
+ mon_sel_b0 pixel
xpixel1 vdd_pixel1 0 col vcas data data_b monl led1 prog_gate_b1 prog_dummy1 prog_col_b1 write1
+ mon_sel_b1 pixel
xpixel2 vdd_pixel2 0 col vcas data data_b monl led2 prog_gate_b2 prog_dummy2 prog_col_b2 write2
+ mon_sel_b2 pixel
xpixel3 vdd_pixel3 0 col vcas data data_b monl led3 prog_gate_b3 prog_dummy3 prog_col_b3 write3
+ mon_sel_b3 pixel
xpixel4 vdd_pixel4 0 col vcas data data_b monl led4 prog_gate_b4 prog_dummy4 prog_col_b4 write4
+ mon_sel_b4 pixel
xpixel5 vdd_pixel5 0 col vcas data data_b monl led5 prog_gate_b5 prog_dummy5 prog_col_b5 write5
+ mon_sel_b5 pixel
xpixel6 vdd_pixel6 0 col vcas data data_b monl led6 prog_gate_b6 prog_dummy6 prog_col_b6 write6
+ mon_sel_b6 pixel
xpixel7 vdd_pixel7 0 col vcas data data_b monl led7 prog_gate_b7 prog_dummy7 prog_col_b7 write7
+ mon_sel_b7 pixel
xpixel8 vdd_pixel8 0 col vcas data data_b monl led8 prog_gate_b8 prog_dummy8 prog_col_b8 write8
+ mon_sel_b8 pixel
xpixel9 vdd_pixel9 0 col vcas data data_b monl led9 prog_gate_b9 prog_dummy9 prog_col_b9 write9
+ mon_sel_b9 pixel
xpixel10 vdd_pixel10 0 col vcas data data_b monl led10 prog_gate_b10 prog_dummy10 prog_col_b10 write10
+ mon_sel_b10 pixel
xpixel11 vdd_pixel11 0 col vcas data data_b monl led11 prog_gate_b11 prog_dummy11 prog_col_b11 write11
+ mon_sel_b11 pixel
xpixel12 vdd_pixel12 0 col vcas data data_b monl led12 prog_gate_b12 prog_dummy12 prog_col_b12 write12
+ mon_sel_b12 pixel
xpixel13 vdd_pixel13 0 col vcas data data_b monl led13 prog_gate_b13 prog_dummy13 prog_col_b13 write13
+ mon_sel_b13 pixel
xpixel14 vdd_pixel14 0 col vcas data data_b monl led14 prog_gate_b14 prog_dummy14 prog_col_b14 write14
+ mon_sel_b14 pixel
xpixel15 vdd_pixel15 0 col vcas data data_b monl led15 prog_gate_b15 prog_dummy15 prog_col_b15 write15
+ mon_sel_b15 pixel

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

* Sparse solver, not KLU: at ff and sf, while the monitor line climbs from
* its park at the first selection, KLU's steps failed to converge and the run
* crawled (design note "Column bench run time", section "The test-mode run
* at 70 C").
.tran 10n {tstop} uic

.control
save i(vmon) v(measure) v(done)
save i(vpixel0) i(vpixel1) i(vpixel2) i(vpixel3) i(vpixel4) i(vpixel5) i(vpixel6) i(vpixel7) i(vpixel8) i(vpixel9) i(vpixel10) i(vpixel11) i(vpixel12) i(vpixel13) i(vpixel14) i(vpixel15)
save v(mon_sel_b0) v(mon_sel_b1) v(mon_sel_b2) v(mon_sel_b3) v(mon_sel_b4) v(mon_sel_b5) v(mon_sel_b6) v(mon_sel_b7) v(mon_sel_b8) v(mon_sel_b9) v(mon_sel_b10) v(mon_sel_b11) v(mon_sel_b12) v(mon_sel_b13) v(mon_sel_b14) v(mon_sel_b15)
* ngspice lowers trtol to 1 wherever an XSPICE device is present, which
* would give this run a finer time-step control than every other bench.
set xtrtol=7
run
echo "bench testmode" > measured.txt
meas tran tdone when v(done)=0.9 rise=1
echo "done $&tdone" >> measured.txt
foreach reading 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran ton when v(measure)=0.9 rise=$reading
  meas tran toff when v(measure)=0.9 fall=$reading
  meas tran imon avg i(vmon) from=$&ton to=$&toff
  let isunk = -imon
  let tmiddle = (ton + toff) / 2
  echo "reading $reading $&ton $&toff $&isunk" >> measured.txt
  foreach pixel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran vselect find v(mon_sel_b$pixel) at=$&tmiddle
    meas tran ipixel avg i(vpixel$pixel) from=$&ton to=$&toff
    echo "pixel $reading $pixel $&vselect $&ipixel" >> measured.txt
  end
end
.endc
