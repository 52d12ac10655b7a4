v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* current_dac.sch    6-bit DAC of cascoded 31.25 nA unit sinks
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -1400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -1000 -1360 0 0 {name=p_vddl lab=vddl}
C {devices/iopin.sym} -1000 -1320 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -1000 -1280 0 0 {name=p_code0 lab=code0}
C {devices/ipin.sym} -1000 -1240 0 0 {name=p_code1 lab=code1}
C {devices/ipin.sym} -1000 -1200 0 0 {name=p_code2 lab=code2}
C {devices/ipin.sym} -1000 -1160 0 0 {name=p_code3 lab=code3}
C {devices/ipin.sym} -1000 -1120 0 0 {name=p_code4 lab=code4}
C {devices/ipin.sym} -1000 -1080 0 0 {name=p_code5 lab=code5}
C {devices/ipin.sym} -1000 -1040 0 0 {name=p_nbias lab=nbias}
C {devices/ipin.sym} -1000 -1000 0 0 {name=p_ncasc lab=ncasc}
C {devices/iopin.sym} -1000 -960 0 0 {name=p_col lab=col}
C {devices/iopin.sym} -1000 -920 0 0 {name=p_rep lab=rep}
T {Steering drive, one inverter pair a bit} -600 -1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -1300 0 0 {name=MI1[5:0] L=0.15 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -1300 0 0 {name=l1 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} -580 -1330 0 1 {name=l2 lab=vddl}
C {devices/lab_pin.sym} -580 -1270 0 1 {name=l3 lab=steer_b[5:0]}
C {devices/lab_pin.sym} -580 -1300 0 1 {name=l4 lab=vddl}
T {minimum inverter} -540 -1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -1150 0 0 {name=MI2[5:0] L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -1150 0 0 {name=l5 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} -580 -1180 0 1 {name=l6 lab=steer_b[5:0]}
C {devices/lab_pin.sym} -580 -1120 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 -1150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1300 0 0 {name=MI3[5:0] L=0.15 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -1300 0 0 {name=l9 lab=steer_b[5:0]}
C {devices/lab_pin.sym} -180 -1330 0 1 {name=l10 lab=vddl}
C {devices/lab_pin.sym} -180 -1270 0 1 {name=l11 lab=steer[5:0]}
C {devices/lab_pin.sym} -180 -1300 0 1 {name=l12 lab=vddl}
T {minimum inverter} -140 -1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1150 0 0 {name=MI4[5:0] L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -1150 0 0 {name=l13 lab=steer_b[5:0]}
C {devices/lab_pin.sym} -180 -1180 0 1 {name=l14 lab=steer[5:0]}
C {devices/lab_pin.sym} -180 -1120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 -1150 0 1 {name=l16 lab=vss}
T {Main half, onto col} -600 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 -500 0 0 {name=MSC[5:0] L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l17 lab=steer[5:0]}
C {devices/lab_pin.sym} -580 -530 0 1 {name=l18 lab=casc[5:0]}
C {devices/lab_pin.sym} -580 -470 0 1 {name=l19 lab=sink[5:0]}
C {devices/lab_pin.sym} -580 -500 0 1 {name=l20 lab=vss}
T {steering switch, a few mV at 1 uA from 1.71 V} -540 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -500 0 0 {name=MSD[5:0] L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l21 lab=steer_b[5:0]}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l22 lab=dump[5:0]}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l23 lab=sink[5:0]}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l24 lab=vss}
T {same as the col-side switch} -140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -780 0 0 {name=MPC[5:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -780 0 0 {name=l25 lab=steer[5:0]}
C {devices/lab_pin.sym} -580 -810 0 1 {name=l26 lab=vddl}
C {devices/lab_pin.sym} -580 -750 0 1 {name=l27 lab=casc[5:0]}
C {devices/lab_pin.sym} -580 -780 0 1 {name=l28 lab=vddl}
T {holds the off side at vddl, above ncasc, so its cascode stops at once; L 1 leaks under 0.1 pA at 70 C, L 0.15 up to 1.7 nA} -540 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -780 0 0 {name=MPD[5:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -780 0 0 {name=l29 lab=steer_b[5:0]}
C {devices/lab_pin.sym} -180 -810 0 1 {name=l30 lab=vddl}
C {devices/lab_pin.sym} -180 -750 0 1 {name=l31 lab=dump[5:0]}
C {devices/lab_pin.sym} -180 -780 0 1 {name=l32 lab=vddl}
T {same on the dump side, so no node floats} -140 -820 0 0 0.2 0.2 {}
T {Bit 0, 1 unit} 280 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -780 0 0 {name=MCC0 L=1.2 W=1.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l33 lab=ncasc}
C {devices/lab_pin.sym} 320 -810 0 1 {name=l34 lab=col}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l35 lab=casc[0]}
C {devices/lab_pin.sym} 320 -780 0 1 {name=l36 lab=casc[0]}
T {1.2/1.2 a unit: every bit's sinks sit at one drain voltage; body on source in its own p-well} 360 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -500 0 0 {name=MCD0 L=1.2 W=1.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l37 lab=ncasc}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l39 lab=dump[0]}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l40 lab=dump[0]}
T {dump cascode, same as the col side} 360 -540 0 0 0.2 0.2 {}
C {dac_unit.sym} 320 -260 0 0 {name=XU0}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l41 lab=sink[0]}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 360 -290 0 1 {name=l44 lab=stack0_1}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l45 lab=stack0_2}
C {devices/lab_pin.sym} 360 -250 0 1 {name=l46 lab=stack0_3}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l47 lab=stack0_4}
T {Bit 1, 2 units} 660 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -780 0 0 {name=MCC1 L=1.2 W=1.2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -780 0 0 {name=l48 lab=ncasc}
C {devices/lab_pin.sym} 700 -810 0 1 {name=l49 lab=col}
C {devices/lab_pin.sym} 700 -750 0 1 {name=l50 lab=casc[1]}
C {devices/lab_pin.sym} 700 -780 0 1 {name=l51 lab=casc[1]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -500 0 0 {name=MCD1 L=1.2 W=1.2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l52 lab=ncasc}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l54 lab=dump[1]}
C {devices/lab_pin.sym} 700 -500 0 1 {name=l55 lab=dump[1]}
C {dac_unit.sym} 700 -260 0 0 {name=XU1[1:0]}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l56 lab=sink[1]}
C {devices/lab_pin.sym} 660 -260 0 0 {name=l57 lab=nbias}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 740 -290 0 1 {name=l59 lab=stack1_1}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l60 lab=stack1_2}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l61 lab=stack1_3}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l62 lab=stack1_4}
T {Bit 2, 4 units} 1040 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -780 0 0 {name=MCC2 L=1.2 W=1.2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -780 0 0 {name=l63 lab=ncasc}
C {devices/lab_pin.sym} 1080 -810 0 1 {name=l64 lab=col}
C {devices/lab_pin.sym} 1080 -750 0 1 {name=l65 lab=casc[2]}
C {devices/lab_pin.sym} 1080 -780 0 1 {name=l66 lab=casc[2]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -500 0 0 {name=MCD2 L=1.2 W=1.2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l67 lab=ncasc}
C {devices/lab_pin.sym} 1080 -530 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1080 -470 0 1 {name=l69 lab=dump[2]}
C {devices/lab_pin.sym} 1080 -500 0 1 {name=l70 lab=dump[2]}
C {dac_unit.sym} 1080 -260 0 0 {name=XU2[3:0]}
C {devices/lab_pin.sym} 1080 -330 0 1 {name=l71 lab=sink[2]}
C {devices/lab_pin.sym} 1040 -260 0 0 {name=l72 lab=nbias}
C {devices/lab_pin.sym} 1080 -190 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l74 lab=stack2_1}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l75 lab=stack2_2}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l76 lab=stack2_3}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l77 lab=stack2_4}
T {Bit 3, 8 units} 1420 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -780 0 0 {name=MCC3 L=1.2 W=1.2 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -780 0 0 {name=l78 lab=ncasc}
C {devices/lab_pin.sym} 1460 -810 0 1 {name=l79 lab=col}
C {devices/lab_pin.sym} 1460 -750 0 1 {name=l80 lab=casc[3]}
C {devices/lab_pin.sym} 1460 -780 0 1 {name=l81 lab=casc[3]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -500 0 0 {name=MCD3 L=1.2 W=1.2 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l82 lab=ncasc}
C {devices/lab_pin.sym} 1460 -530 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1460 -470 0 1 {name=l84 lab=dump[3]}
C {devices/lab_pin.sym} 1460 -500 0 1 {name=l85 lab=dump[3]}
C {dac_unit.sym} 1460 -260 0 0 {name=XU3[7:0]}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l86 lab=sink[3]}
C {devices/lab_pin.sym} 1420 -260 0 0 {name=l87 lab=nbias}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1500 -290 0 1 {name=l89 lab=stack3_1}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l90 lab=stack3_2}
C {devices/lab_pin.sym} 1500 -250 0 1 {name=l91 lab=stack3_3}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l92 lab=stack3_4}
T {Bit 4, 16 units} 1800 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -780 0 0 {name=MCC4 L=1.2 W=1.2 nf=1 mult=16 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -780 0 0 {name=l93 lab=ncasc}
C {devices/lab_pin.sym} 1840 -810 0 1 {name=l94 lab=col}
C {devices/lab_pin.sym} 1840 -750 0 1 {name=l95 lab=casc[4]}
C {devices/lab_pin.sym} 1840 -780 0 1 {name=l96 lab=casc[4]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -500 0 0 {name=MCD4 L=1.2 W=1.2 nf=1 mult=16 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -500 0 0 {name=l97 lab=ncasc}
C {devices/lab_pin.sym} 1840 -530 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1840 -470 0 1 {name=l99 lab=dump[4]}
C {devices/lab_pin.sym} 1840 -500 0 1 {name=l100 lab=dump[4]}
C {dac_unit.sym} 1840 -260 0 0 {name=XU4[15:0]}
C {devices/lab_pin.sym} 1840 -330 0 1 {name=l101 lab=sink[4]}
C {devices/lab_pin.sym} 1800 -260 0 0 {name=l102 lab=nbias}
C {devices/lab_pin.sym} 1840 -190 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1880 -290 0 1 {name=l104 lab=stack4_1}
C {devices/lab_pin.sym} 1880 -270 0 1 {name=l105 lab=stack4_2}
C {devices/lab_pin.sym} 1880 -250 0 1 {name=l106 lab=stack4_3}
C {devices/lab_pin.sym} 1880 -230 0 1 {name=l107 lab=stack4_4}
T {Bit 5, 32 units} 2180 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -780 0 0 {name=MCC5 L=1.2 W=1.2 nf=1 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -780 0 0 {name=l108 lab=ncasc}
C {devices/lab_pin.sym} 2220 -810 0 1 {name=l109 lab=col}
C {devices/lab_pin.sym} 2220 -750 0 1 {name=l110 lab=casc[5]}
C {devices/lab_pin.sym} 2220 -780 0 1 {name=l111 lab=casc[5]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -500 0 0 {name=MCD5 L=1.2 W=1.2 nf=1 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l112 lab=ncasc}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l114 lab=dump[5]}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l115 lab=dump[5]}
C {dac_unit.sym} 2220 -260 0 0 {name=XU5[31:0]}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l116 lab=sink[5]}
C {devices/lab_pin.sym} 2180 -260 0 0 {name=l117 lab=nbias}
C {devices/lab_pin.sym} 2220 -190 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2260 -290 0 1 {name=l119 lab=stack5_1}
C {devices/lab_pin.sym} 2260 -270 0 1 {name=l120 lab=stack5_2}
C {devices/lab_pin.sym} 2260 -250 0 1 {name=l121 lab=stack5_3}
C {devices/lab_pin.sym} 2260 -230 0 1 {name=l122 lab=stack5_4}
T {Spare} 2560 -960 0 0 0.3 0.3 {}
C {dac_unit.sym} 2600 -260 0 0 {name=XUSPARE}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2560 -260 0 0 {name=l124 lab=nbias}
C {devices/lab_pin.sym} 2600 -190 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2640 -290 0 1 {name=l126 lab=spare_1}
C {devices/lab_pin.sym} 2640 -270 0 1 {name=l127 lab=spare_2}
C {devices/lab_pin.sym} 2640 -250 0 1 {name=l128 lab=spare_3}
C {devices/lab_pin.sym} 2640 -230 0 1 {name=l129 lab=spare_4}
T {64th place of the array, drain on vss} 2640 -320 0 0 0.2 0.2 {}
T {Replica half, onto rep for the precharge buffer} 2600 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -500 0 0 {name=MSrC[5:0] L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l130 lab=steer[5:0]}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l131 lab=rcasc[5:0]}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l132 lab=rsink[5:0]}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l133 lab=vss}
T {steering switch, a few mV at 1 uA from 1.71 V} 2660 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -500 0 0 {name=MSrD[5:0] L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l134 lab=steer_b[5:0]}
C {devices/lab_pin.sym} 3020 -530 0 1 {name=l135 lab=rdump[5:0]}
C {devices/lab_pin.sym} 3020 -470 0 1 {name=l136 lab=rsink[5:0]}
C {devices/lab_pin.sym} 3020 -500 0 1 {name=l137 lab=vss}
T {same as the col-side switch} 3060 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -780 0 0 {name=MPrC[5:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -780 0 0 {name=l138 lab=steer[5:0]}
C {devices/lab_pin.sym} 2620 -810 0 1 {name=l139 lab=vddl}
C {devices/lab_pin.sym} 2620 -750 0 1 {name=l140 lab=rcasc[5:0]}
C {devices/lab_pin.sym} 2620 -780 0 1 {name=l141 lab=vddl}
T {holds the off side at vddl, above ncasc, so its cascode stops at once; L 1 leaks under 0.1 pA at 70 C, L 0.15 up to 1.7 nA} 2660 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -780 0 0 {name=MPrD[5:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -780 0 0 {name=l142 lab=steer_b[5:0]}
C {devices/lab_pin.sym} 3020 -810 0 1 {name=l143 lab=vddl}
C {devices/lab_pin.sym} 3020 -750 0 1 {name=l144 lab=rdump[5:0]}
C {devices/lab_pin.sym} 3020 -780 0 1 {name=l145 lab=vddl}
T {same on the dump side, so no node floats} 3060 -820 0 0 0.2 0.2 {}
T {Bit 0, 1 unit} 3480 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -780 0 0 {name=MCrC0 L=1.2 W=1.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -780 0 0 {name=l146 lab=ncasc}
C {devices/lab_pin.sym} 3520 -810 0 1 {name=l147 lab=rep}
C {devices/lab_pin.sym} 3520 -750 0 1 {name=l148 lab=rcasc[0]}
C {devices/lab_pin.sym} 3520 -780 0 1 {name=l149 lab=rcasc[0]}
T {1.2/1.2 a unit: every bit's sinks sit at one drain voltage; body on source in its own p-well} 3560 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -500 0 0 {name=MCrD0 L=1.2 W=1.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -500 0 0 {name=l150 lab=ncasc}
C {devices/lab_pin.sym} 3520 -530 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3520 -470 0 1 {name=l152 lab=rdump[0]}
C {devices/lab_pin.sym} 3520 -500 0 1 {name=l153 lab=rdump[0]}
T {dump cascode, same as the col side} 3560 -540 0 0 0.2 0.2 {}
C {dac_unit.sym} 3520 -260 0 0 {name=XUr0}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l154 lab=rsink[0]}
C {devices/lab_pin.sym} 3480 -260 0 0 {name=l155 lab=nbias}
C {devices/lab_pin.sym} 3520 -190 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 3560 -290 0 1 {name=l157 lab=rstack0_1}
C {devices/lab_pin.sym} 3560 -270 0 1 {name=l158 lab=rstack0_2}
C {devices/lab_pin.sym} 3560 -250 0 1 {name=l159 lab=rstack0_3}
C {devices/lab_pin.sym} 3560 -230 0 1 {name=l160 lab=rstack0_4}
T {Bit 1, 2 units} 3860 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 -780 0 0 {name=MCrC1 L=1.2 W=1.2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -780 0 0 {name=l161 lab=ncasc}
C {devices/lab_pin.sym} 3900 -810 0 1 {name=l162 lab=rep}
C {devices/lab_pin.sym} 3900 -750 0 1 {name=l163 lab=rcasc[1]}
C {devices/lab_pin.sym} 3900 -780 0 1 {name=l164 lab=rcasc[1]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 -500 0 0 {name=MCrD1 L=1.2 W=1.2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -500 0 0 {name=l165 lab=ncasc}
C {devices/lab_pin.sym} 3900 -530 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 3900 -470 0 1 {name=l167 lab=rdump[1]}
C {devices/lab_pin.sym} 3900 -500 0 1 {name=l168 lab=rdump[1]}
C {dac_unit.sym} 3900 -260 0 0 {name=XUr1[1:0]}
C {devices/lab_pin.sym} 3900 -330 0 1 {name=l169 lab=rsink[1]}
C {devices/lab_pin.sym} 3860 -260 0 0 {name=l170 lab=nbias}
C {devices/lab_pin.sym} 3900 -190 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 3940 -290 0 1 {name=l172 lab=rstack1_1}
C {devices/lab_pin.sym} 3940 -270 0 1 {name=l173 lab=rstack1_2}
C {devices/lab_pin.sym} 3940 -250 0 1 {name=l174 lab=rstack1_3}
C {devices/lab_pin.sym} 3940 -230 0 1 {name=l175 lab=rstack1_4}
T {Bit 2, 4 units} 4240 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4260 -780 0 0 {name=MCrC2 L=1.2 W=1.2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4240 -780 0 0 {name=l176 lab=ncasc}
C {devices/lab_pin.sym} 4280 -810 0 1 {name=l177 lab=rep}
C {devices/lab_pin.sym} 4280 -750 0 1 {name=l178 lab=rcasc[2]}
C {devices/lab_pin.sym} 4280 -780 0 1 {name=l179 lab=rcasc[2]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4260 -500 0 0 {name=MCrD2 L=1.2 W=1.2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4240 -500 0 0 {name=l180 lab=ncasc}
C {devices/lab_pin.sym} 4280 -530 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 4280 -470 0 1 {name=l182 lab=rdump[2]}
C {devices/lab_pin.sym} 4280 -500 0 1 {name=l183 lab=rdump[2]}
C {dac_unit.sym} 4280 -260 0 0 {name=XUr2[3:0]}
C {devices/lab_pin.sym} 4280 -330 0 1 {name=l184 lab=rsink[2]}
C {devices/lab_pin.sym} 4240 -260 0 0 {name=l185 lab=nbias}
C {devices/lab_pin.sym} 4280 -190 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 4320 -290 0 1 {name=l187 lab=rstack2_1}
C {devices/lab_pin.sym} 4320 -270 0 1 {name=l188 lab=rstack2_2}
C {devices/lab_pin.sym} 4320 -250 0 1 {name=l189 lab=rstack2_3}
C {devices/lab_pin.sym} 4320 -230 0 1 {name=l190 lab=rstack2_4}
T {Bit 3, 8 units} 4620 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4640 -780 0 0 {name=MCrC3 L=1.2 W=1.2 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -780 0 0 {name=l191 lab=ncasc}
C {devices/lab_pin.sym} 4660 -810 0 1 {name=l192 lab=rep}
C {devices/lab_pin.sym} 4660 -750 0 1 {name=l193 lab=rcasc[3]}
C {devices/lab_pin.sym} 4660 -780 0 1 {name=l194 lab=rcasc[3]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4640 -500 0 0 {name=MCrD3 L=1.2 W=1.2 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -500 0 0 {name=l195 lab=ncasc}
C {devices/lab_pin.sym} 4660 -530 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 4660 -470 0 1 {name=l197 lab=rdump[3]}
C {devices/lab_pin.sym} 4660 -500 0 1 {name=l198 lab=rdump[3]}
C {dac_unit.sym} 4660 -260 0 0 {name=XUr3[7:0]}
C {devices/lab_pin.sym} 4660 -330 0 1 {name=l199 lab=rsink[3]}
C {devices/lab_pin.sym} 4620 -260 0 0 {name=l200 lab=nbias}
C {devices/lab_pin.sym} 4660 -190 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 4700 -290 0 1 {name=l202 lab=rstack3_1}
C {devices/lab_pin.sym} 4700 -270 0 1 {name=l203 lab=rstack3_2}
C {devices/lab_pin.sym} 4700 -250 0 1 {name=l204 lab=rstack3_3}
C {devices/lab_pin.sym} 4700 -230 0 1 {name=l205 lab=rstack3_4}
T {Bit 4, 16 units} 5000 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5020 -780 0 0 {name=MCrC4 L=1.2 W=1.2 nf=1 mult=16 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5000 -780 0 0 {name=l206 lab=ncasc}
C {devices/lab_pin.sym} 5040 -810 0 1 {name=l207 lab=rep}
C {devices/lab_pin.sym} 5040 -750 0 1 {name=l208 lab=rcasc[4]}
C {devices/lab_pin.sym} 5040 -780 0 1 {name=l209 lab=rcasc[4]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5020 -500 0 0 {name=MCrD4 L=1.2 W=1.2 nf=1 mult=16 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5000 -500 0 0 {name=l210 lab=ncasc}
C {devices/lab_pin.sym} 5040 -530 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 5040 -470 0 1 {name=l212 lab=rdump[4]}
C {devices/lab_pin.sym} 5040 -500 0 1 {name=l213 lab=rdump[4]}
C {dac_unit.sym} 5040 -260 0 0 {name=XUr4[15:0]}
C {devices/lab_pin.sym} 5040 -330 0 1 {name=l214 lab=rsink[4]}
C {devices/lab_pin.sym} 5000 -260 0 0 {name=l215 lab=nbias}
C {devices/lab_pin.sym} 5040 -190 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 5080 -290 0 1 {name=l217 lab=rstack4_1}
C {devices/lab_pin.sym} 5080 -270 0 1 {name=l218 lab=rstack4_2}
C {devices/lab_pin.sym} 5080 -250 0 1 {name=l219 lab=rstack4_3}
C {devices/lab_pin.sym} 5080 -230 0 1 {name=l220 lab=rstack4_4}
T {Bit 5, 32 units} 5380 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 -780 0 0 {name=MCrC5 L=1.2 W=1.2 nf=1 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5380 -780 0 0 {name=l221 lab=ncasc}
C {devices/lab_pin.sym} 5420 -810 0 1 {name=l222 lab=rep}
C {devices/lab_pin.sym} 5420 -750 0 1 {name=l223 lab=rcasc[5]}
C {devices/lab_pin.sym} 5420 -780 0 1 {name=l224 lab=rcasc[5]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 -500 0 0 {name=MCrD5 L=1.2 W=1.2 nf=1 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5380 -500 0 0 {name=l225 lab=ncasc}
C {devices/lab_pin.sym} 5420 -530 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 5420 -470 0 1 {name=l227 lab=rdump[5]}
C {devices/lab_pin.sym} 5420 -500 0 1 {name=l228 lab=rdump[5]}
C {dac_unit.sym} 5420 -260 0 0 {name=XUr5[31:0]}
C {devices/lab_pin.sym} 5420 -330 0 1 {name=l229 lab=rsink[5]}
C {devices/lab_pin.sym} 5380 -260 0 0 {name=l230 lab=nbias}
C {devices/lab_pin.sym} 5420 -190 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 5460 -290 0 1 {name=l232 lab=rstack5_1}
C {devices/lab_pin.sym} 5460 -270 0 1 {name=l233 lab=rstack5_2}
C {devices/lab_pin.sym} 5460 -250 0 1 {name=l234 lab=rstack5_3}
C {devices/lab_pin.sym} 5460 -230 0 1 {name=l235 lab=rstack5_4}
T {Spare} 5760 -960 0 0 0.3 0.3 {}
C {dac_unit.sym} 5800 -260 0 0 {name=XUrSPARE}
C {devices/lab_pin.sym} 5800 -330 0 1 {name=l236 lab=vss}
C {devices/lab_pin.sym} 5760 -260 0 0 {name=l237 lab=nbias}
C {devices/lab_pin.sym} 5800 -190 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 5840 -290 0 1 {name=l239 lab=rspare_1}
C {devices/lab_pin.sym} 5840 -270 0 1 {name=l240 lab=rspare_2}
C {devices/lab_pin.sym} 5840 -250 0 1 {name=l241 lab=rspare_3}
C {devices/lab_pin.sym} 5840 -230 0 1 {name=l242 lab=rspare_4}
T {64th place of the array, drain on vss} 5840 -320 0 0 0.2 0.2 {}
