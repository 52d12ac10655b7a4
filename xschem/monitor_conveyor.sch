v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* monitor_conveyor.sch    regulated-cascode test-mode current conveyor
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=ntail}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=vtest}
C {iopin.sym} -300 -340 0 0 {name=p5 lab=monl}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=sense}
C {opin.sym} -300 -260 0 0 {name=p7 lab=mon}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=test}
C {ipin.sym} -300 -180 0 0 {name=p9 lab=test_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=MC L=0.5 W=40 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -330 0 1 {name=l2 sig_type=std_logic lab=monl}
C {lab_pin.sym} 920 -270 0 1 {name=l3 sig_type=std_logic lab=nin}
C {lab_pin.sym} 920 -300 0 1 {name=l4 sig_type=std_logic lab=monl}
T {own n-well on monl, wide and short for Vsg headroom} 950 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -20 0 0 {name=M3 L=4 W=16 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -20 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 720 -50 0 1 {name=l6 sig_type=std_logic lab=nin}
C {lab_pin.sym} 720 10 0 1 {name=l7 sig_type=std_logic lab=foot_in}
C {lab_pin.sym} 720 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input cascode, wide for a low Vgs} 750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -20 0 0 {name=M4 L=4 W=16 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 -20 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1120 -50 0 1 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1120 10 0 1 {name=l11 sig_type=std_logic lab=foot_out}
C {lab_pin.sym} 1120 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {copy of M3} 1150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -140 0 0 {name=M5 L=2 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 -140 0 0 {name=l13 sig_type=std_logic lab=vcn2}
C {lab_pin.sym} 1120 -170 0 1 {name=l14 sig_type=std_logic lab=mon}
C {lab_pin.sym} 1120 -110 0 1 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1120 -140 0 1 {name=l16 sig_type=std_logic lab=vss}
T {second cascode, keeps M4 Vds low against impact ionization} 1150 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=MINN L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 -330 0 1 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -270 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {inverting input, long and narrow so a high Vgs lets the output swing low} 350 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -300 0 0 {name=MINP L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l21 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 120 -330 0 1 {name=l22 sig_type=std_logic lab=diode}
C {lab_pin.sym} 120 -270 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matched to MINN} 150 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -460 0 0 {name=MLP L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 80 -460 0 0 {name=l25 sig_type=std_logic lab=diode}
C {lab_pin.sym} 120 -490 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -430 0 1 {name=l27 sig_type=std_logic lab=diode}
C {lab_pin.sym} 120 -460 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {load diode, long for matching} 150 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -460 0 0 {name=MLN L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -460 0 0 {name=l29 sig_type=std_logic lab=diode}
C {lab_pin.sym} 320 -490 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -430 0 1 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -460 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {load copy} 350 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -160 0 0 {name=MT L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l33 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 220 -190 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -130 0 1 {name=l35 sig_type=std_logic lab=tail_off}
C {lab_pin.sym} 220 -160 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1.0 uA tail, same as the ntail diode} 250 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 220 0 0 {name=MBN L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 220 0 0 {name=l37 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 920 190 0 1 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 250 0 1 {name=l39 sig_type=std_logic lab=tail_off}
C {lab_pin.sym} 920 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1.0 uA for the cascode bias} 950 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 60 0 0 {name=MBP L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 90 0 1 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {bias mirror diode} 950 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -20 0 0 {name=MBQ L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -20 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 -50 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 10 0 1 {name=l47 sig_type=std_logic lab=vcn2}
C {lab_pin.sym} 1320 -20 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {feeds 1.0 uA to MK} 1350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=MK2 L=2 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l49 sig_type=std_logic lab=vcn2}
C {lab_pin.sym} 1320 70 0 1 {name=l50 sig_type=std_logic lab=vcn2}
C {lab_pin.sym} 1320 130 0 1 {name=l51 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1320 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {same as M5, one Vgs above vcn} 1350 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 220 0 0 {name=MK L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l53 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1320 190 0 1 {name=l54 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1320 250 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l56 sig_type=std_logic lab=vss}
T {long diode, sets the mirror foot near 0.3 V} 1350 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -40 0 0 {name=MTS L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l57 sig_type=std_logic lab=test}
C {lab_pin.sym} 220 -70 0 1 {name=l58 sig_type=std_logic lab=tail_off}
C {lab_pin.sym} 220 -10 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -40 0 1 {name=l60 sig_type=std_logic lab=vss}
T {tail and bias switch, a few mV at 2 uA} 250 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -460 0 0 {name=MPU L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -460 0 0 {name=l61 sig_type=std_logic lab=test}
C {lab_pin.sym} 520 -490 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -430 0 1 {name=l63 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 -460 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {holds the cascode gate at vdd when off} 550 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MND L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l65 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 520 70 0 1 {name=l66 sig_type=std_logic lab=nin}
C {lab_pin.sym} 520 130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {mirror gates to vss when off} 550 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MPK L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l69 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 1320 -330 0 1 {name=l70 sig_type=std_logic lab=monl}
C {lab_pin.sym} 1320 -270 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {park switch, 0.25 uA at a few mV} 1350 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=M1A L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l73 sig_type=std_logic lab=nin}
C {lab_pin.sym} 720 370 0 1 {name=l74 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 720 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {mirror input, long stack for matching} 750 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 320 0 0 {name=M1B L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l77 sig_type=std_logic lab=nin}
C {lab_pin.sym} 720 290 0 1 {name=l78 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 720 350 0 1 {name=l79 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 720 320 0 1 {name=l80 sig_type=std_logic lab=vss}
T {stack section} 750 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 240 0 0 {name=M1C L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l81 sig_type=std_logic lab=nin}
C {lab_pin.sym} 720 210 0 1 {name=l82 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 720 270 0 1 {name=l83 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 720 240 0 1 {name=l84 sig_type=std_logic lab=vss}
T {stack section} 750 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 160 0 0 {name=M1D L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l85 sig_type=std_logic lab=nin}
C {lab_pin.sym} 720 130 0 1 {name=l86 sig_type=std_logic lab=foot_in}
C {lab_pin.sym} 720 190 0 1 {name=l87 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 720 160 0 1 {name=l88 sig_type=std_logic lab=vss}
T {stack section} 750 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=M2A L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l89 sig_type=std_logic lab=nin}
C {lab_pin.sym} 1120 370 0 1 {name=l90 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1120 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {copy of M1, gain 1} 1150 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 320 0 0 {name=M2B L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 320 0 0 {name=l93 sig_type=std_logic lab=nin}
C {lab_pin.sym} 1120 290 0 1 {name=l94 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 1120 350 0 1 {name=l95 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1120 320 0 1 {name=l96 sig_type=std_logic lab=vss}
T {stack section} 1150 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 240 0 0 {name=M2C L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 240 0 0 {name=l97 sig_type=std_logic lab=nin}
C {lab_pin.sym} 1120 210 0 1 {name=l98 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 1120 270 0 1 {name=l99 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 1120 240 0 1 {name=l100 sig_type=std_logic lab=vss}
T {stack section} 1150 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 160 0 0 {name=M2D L=20 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 160 0 0 {name=l101 sig_type=std_logic lab=nin}
C {lab_pin.sym} 1120 130 0 1 {name=l102 sig_type=std_logic lab=foot_out}
C {lab_pin.sym} 1120 190 0 1 {name=l103 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 1120 160 0 1 {name=l104 sig_type=std_logic lab=vss}
T {stack section} 1150 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -180 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -210 0 1 {name=l105 sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 -150 0 1 {name=l106 sig_type=std_logic lab=vss}
T {sets the loop's dominant pole} 650 -140 0 0 0.2 0.2 {}
