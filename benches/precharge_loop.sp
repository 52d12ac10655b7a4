biolux-column: precharge buffer loop gain
* ---------------------------------------------------------------------------
* precharge_loop.sp    loop gain of the precharge OTA on the loaded column
* ---------------------------------------------------------------------------
* The unity-gain loop is broken between drv and sense by 1 GH, which keeps
* it closed at DC, and driven through 1 F. The replica is fed by the DAC at
* codes 8 and 63, with the output switch on and off. A pixel being programmed
* sources the DAC current on col, as in the first part of a row slot.

.include ../spice/column.spice

.param vlogic=1.8 code63=0 switch_on=1

* ---------------------------------------------------------------------------
* Supplies, bias and DAC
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

vpre npre 0 {vlogic*switch_on}
rpre npre pre 1k
xshift_pre vdd vddl 0 pre pre_h pre_hb level_shifter

* ---------------------------------------------------------------------------
* Buffer, broken loop and column load
* ---------------------------------------------------------------------------

xprecharge vdd 0 vcas ntail rep pre_hb drv sense col precharge
lbreak drv sense 1G
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

xlines 0 col vcas data data_b monl column_lines
cload col 0 1p
xpixel vdd 0 col vcas data data_b monl led gate_b dummy col_b write sel_b pixel
vgate_b gate_b 0 0
vdummy dummy 0 {vdd}
vcol_b col_b 0 0
vwrite write 0 0
vsel_b sel_b 0 {vdd}
vdata data 0 0
vdata_b data_b 0 {vdd}
vmonl monl 0 0
cled led 0 85f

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
  foreach switch_on 1 0
    alterparam code63=$code63
    alterparam switch_on=$switch_on
    reset
    ac dec 40 10 10g
    let loop_gain = -v(drv)/v(sense)
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac unity when gain_db=0 fall=1
    meas ac phase_unity find phase_deg when gain_db=0 fall=1
    echo "loop $code63$switch_on $&unity $&phase_unity" >> measured.txt
  end
end
.endc
