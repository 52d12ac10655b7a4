biolux-column: monitor conveyor loop gain
* ---------------------------------------------------------------------------
* conveyor_loop.sp    regulated-cascode loop on the loaded monitor line
* ---------------------------------------------------------------------------
* The loop is broken between monl and sense by 1 GH and driven through 1 F.
* A pixel, its gate joined to col while the precharge buffer holds col at
* the replica's gate voltage, feeds the code current into monl through its
* monitor switch. Codes 8 and 63 at vtest 2.5 V and 3.5 V.

.include ../spice/column.spice

.param vlogic=1.8 code63=0 vtest_level=2.5

* ---------------------------------------------------------------------------
* Supplies, bias, DAC and precharge
* ---------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vsupply_logic vddl 0 {vlogic}
vsupply_ref nref 0 {vdd}
iref nref iref 1u

xbias vdd 0 iref nbias ncasc ntail vcas bias
xdac vdd vddl 0 code0 code1 code2 code3 code4 code5 nbias ncasc col rep current_dac

* code 8, or code 63 where code63 = 1
vcode_low ncode_low 0 {vlogic*code63}
vcode3 ncode3 0 {vlogic}
rcode0 ncode_low code0 1k
rcode1 ncode_low code1 1k
rcode2 ncode_low code2 1k
rcode3 ncode3 code3 1k
rcode4 ncode_low code4 1k
rcode5 ncode_low code5 1k

vpre npre 0 {vlogic}
rpre npre pre 1k
xshift_pre vdd vddl 0 pre pre_h pre_hb level_shifter
xprecharge vdd 0 vcas ntail rep pre_hb drv drv col precharge

* ---------------------------------------------------------------------------
* Pixel on the monitor line
* ---------------------------------------------------------------------------
* Gate switch on, column switch off, latch held at 1 by a standing write.

xpixel vdd 0 col vcas data data_b monl led gate_b dummy col_b write sel_b pixel
vgate_b gate_b 0 0
vdummy dummy 0 {vdd}
vcol_b col_b 0 {vdd}
vwrite write 0 {vdd}
vsel_b sel_b 0 0
vdata data 0 {vdd}
vdata_b data_b 0 0
xlines 0 col vcas data data_b monl column_lines
cload col 0 1p

* ---------------------------------------------------------------------------
* Conveyor, broken loop and tester
* ---------------------------------------------------------------------------

vtest_in ntest 0 {vlogic}
rtest ntest test 1k
xshift_test vdd vddl 0 test test_h test_hb level_shifter
vvtest vtest 0 {vtest_level}
vmon mon 0 2.5
xconveyor vdd 0 ntail vtest monl sense mon test_h test_hb monitor_conveyor
lbreak monl sense 1G
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* The DC solution fails to converge with the configuration's gmin of 1e-15 S,
* so this bench solves it with ngspice's default 1e-12 S. The loop gain is
* set by conductances of microsiemens, which 1e-12 S does not move.

.option gmin=1e-12

.control
echo "bench loop" > measured.txt
foreach code63 0 1
  foreach vtest_level 2.5 3.5
    alterparam code63=$code63
    alterparam vtest_level=$vtest_level
    reset
    ac dec 40 10 10g
    let loop_gain = -v(monl)/v(sense)
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac unity when gain_db=0 fall=1
    meas ac phase_unity find phase_deg when gain_db=0 fall=1
    echo "loop $code63$vtest_level $&unity $&phase_unity" >> measured.txt
  end
end
.endc
