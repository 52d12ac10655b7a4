v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* bias.sch    reference, cascode, tail and vcas bias of the column
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -700 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -700 -660 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -700 -620 0 0 {name=p_iref lab=iref}
C {devices/iopin.sym} -700 -580 0 0 {name=p_nbias lab=nbias}
C {devices/iopin.sym} -700 -540 0 0 {name=p_ncasc lab=ncasc}
C {devices/iopin.sym} -700 -500 0 0 {name=p_ntail lab=ntail}
C {devices/iopin.sym} -700 -460 0 0 {name=p_vcas lab=vcas}
T {Reference diode on iref} -100 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=M1 L=1.2 W=1.2 nf=1 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 lab=ncasc}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=diode}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=diode}
T {32 DAC cascode fingers, body on source in its own p-well} 60 -540 0 0 0.2 0.2 {}
C {dac_unit.sym} 20 -250 0 0 {name=XUREF[31:0]}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l5 lab=diode}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 60 -280 0 1 {name=l8 lab=reference_1}
C {devices/lab_pin.sym} 60 -260 0 1 {name=l9 lab=reference_2}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l10 lab=reference_3}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l11 lab=reference_4}
T {32 DAC unit sinks: 1 uA gives the 31.25 nA LSB} 80 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -650 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -680 0 1 {name=l12 lab=iref}
C {devices/lab_pin.sym} 0 -620 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l14 lab=vss}
T {joins the stack top to the nbias line, no DC current} 40 -690 0 0 0.2 0.2 {}
C {dac_unit.sym} 260 -250 0 0 {name=XUSPARE}
C {devices/lab_pin.sym} 260 -320 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l18 lab=spare_1}
C {devices/lab_pin.sym} 300 -260 0 1 {name=l19 lab=spare_2}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l20 lab=spare_3}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l21 lab=spare_4}
T {33rd place of the row, drain on vss} 300 -310 0 0 0.2 0.2 {}
T {PMOS reference} 700 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -250 0 0 {name=M3A L=20 W=0.42 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l23 lab=prefsink}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l24 lab=prefmid}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l25 lab=vss}
T {three two-device stacks of the unit's device: 7.9 units, 0.247 uA} 760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -150 0 0 {name=M3B L=20 W=0.42 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l27 lab=prefmid}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -400 0 0 {name=M12 L=1.2 W=1.2 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l30 lab=ncasc}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l31 lab=pref}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l32 lab=prefsink}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l33 lab=prefsink}
T {8 cascode fingers, body on source} 760 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -400 0 0 {name=M13 L=1.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l35 lab=pref}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l36 lab=ncasc}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l37 lab=vss}
T {start-up, off once ncasc is above nbias} 1060 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -550 0 0 {name=M4 L=20 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l38 lab=pref}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l40 lab=pref}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l41 lab=vdd}
T {mirror unit, 0.25 uA} 760 -590 0 0 0.2 0.2 {}
T {Cascode gate} 1400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -550 0 0 {name=M5 L=20 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l42 lab=pref}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l44 lab=ncasc}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l45 lab=vdd}
T {two mirror units, 0.5 uA} 1460 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -250 0 0 {name=M6 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l46 lab=ncasc}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l47 lab=ncasc}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l49 lab=vss}
T {strong inversion: Vgs 1.50 to 1.63 V puts the sink drains near 0.85 V} 1460 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -250 0 0 {name=C1A model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -280 0 1 {name=l50 lab=ncasc}
C {devices/lab_pin.sym} 1850 -220 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1850 -100 0 0 {name=C1B model=cap_mim_m3_2 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -130 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1850 -70 0 1 {name=l53 lab=ncasc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -250 0 0 {name=C2A model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l54 lab=ncasc}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2100 -100 0 0 {name=C2B model=cap_mim_m3_2 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l57 lab=ncasc}
T {two stacks of 22 um plates (the kit draws 30 um at most), 3.9 pF: holds ncasc while bits switch} 1820 -330 0 0 0.2 0.2 {}
T {Tail gate} 2400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -550 0 0 {name=M7 L=20 W=2 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l58 lab=pref}
C {devices/lab_pin.sym} 2420 -580 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2420 -520 0 1 {name=l60 lab=ntail}
C {devices/lab_pin.sym} 2420 -550 0 1 {name=l61 lab=vdd}
T {four mirror units, 1.0 uA} 2460 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -250 0 0 {name=M8 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l62 lab=ntail}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l63 lab=ntail}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l65 lab=vss}
T {one tail unit, W=2k L=4 sinks k uA} 2460 -290 0 0 0.2 0.2 {}
T {Pixel cascode gate} 2900 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -550 0 0 {name=M9 L=12 W=0.9 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -550 0 0 {name=l66 lab=vcas}
C {devices/lab_pin.sym} 2920 -580 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2920 -520 0 1 {name=l68 lab=vcas}
C {devices/lab_pin.sym} 2920 -550 0 1 {name=l69 lab=vdd}
T {diode on vdd, so vcas tracks the supply} 2960 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -400 0 0 {name=M10 L=1.2 W=1.2 nf=1 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l70 lab=ncasc}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l71 lab=vcas}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l72 lab=vsink}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l73 lab=vsink}
T {32 cascode fingers, body on source} 2960 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -250 0 0 {name=M11 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l74 lab=ntail}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l75 lab=vsink}
C {devices/lab_pin.sym} 2920 -220 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l77 lab=vss}
T {one tail unit, 1 uA} 2960 -290 0 0 0.2 0.2 {}
