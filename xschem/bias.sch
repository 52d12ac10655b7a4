v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* bias.sch           DAC, cascode, tail and vcas bias
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p_iref lab=iref}
C {devices/iopin.sym} -400 -280 0 0 {name=p_nbias lab=nbias}
C {devices/iopin.sym} -400 -240 0 0 {name=p_ncasc lab=ncasc}
C {devices/iopin.sym} -400 -200 0 0 {name=p_ntail lab=ntail}
C {devices/iopin.sym} -400 -160 0 0 {name=p_vcas lab=vcas}
T {Reference diode on iref} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -200 0 0 {name=M1 L=1.2 W=38.4 nf=32 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=diode}
T {32 DAC cascode fingers, body on source in its own p-well} 160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M2 L=10 W=128 nf=32 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l6 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {32 DAC unit sinks, 1 uA gives the 31.25 nA LSB} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -420 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -450 0 1 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 100 -390 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l11 sig_type=std_logic lab=vss}
T {joins the stack top to the nbias line, no DC current} 140 -460 0 0 0.2 0.2 {}
T {PMOS reference} 700 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M3 L=10 W=64 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=prefsink}
C {devices/lab_pin.sym} 720 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {16 unit sinks, 0.5 uA} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -150 0 0 {name=M12 L=1.2 W=19.2 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l16 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l17 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l18 sig_type=std_logic lab=prefsink}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l19 sig_type=std_logic lab=prefsink}
T {16 cascode fingers, body on source} 760 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -150 0 0 {name=M13 L=1.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l21 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l22 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l23 sig_type=std_logic lab=vss}
T {start-up, off once ncasc is above nbias} 1060 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=M4 L=20 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l24 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l26 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {mirror unit, 0.5 uA} 760 -340 0 0 0.2 0.2 {}
T {Cascode gate} 1300 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=M5 L=20 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l28 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l30 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {mirror unit, 0.5 uA} 1360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=M6 L=5.5 W=1.3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l32 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l33 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l35 sig_type=std_logic lab=vss}
T {Vgs sets the sink drains near 0.3 V} 1360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l36 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l37 sig_type=std_logic lab=vss}
T {holds ncasc while DAC bits switch} 1640 -40 0 0 0.2 0.2 {}
T {Tail gate} 1900 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -300 0 0 {name=M7 L=20 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l38 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l40 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {two mirror units, 1.0 uA} 1960 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 0 0 0 {name=M8 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l42 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l43 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l45 sig_type=std_logic lab=vss}
T {one tail unit, W=2k L=4 nf=k sinks k uA} 1960 -40 0 0 0.2 0.2 {}
T {Pixel cascode gate} 2500 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -450 0 0 {name=M9 L=12 W=0.9 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -450 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2520 -480 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l48 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {long and narrow, vdd - vcas = 1.9 V at 1 uA} 2560 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -200 0 0 {name=M10 L=1.2 W=38.4 nf=32 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l50 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l51 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l52 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l53 sig_type=std_logic lab=vsink}
T {same cascode as M1} 2560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=M11 L=10 W=128 nf=32 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l55 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l57 sig_type=std_logic lab=vss}
T {copy of M2, 1.0 uA} 2560 -40 0 0 0.2 0.2 {}
