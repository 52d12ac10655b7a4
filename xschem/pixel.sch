v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* pixel.sch    current-copier pixel with PWM latch
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -260 0 0 {name=p3 lab=col}
C {devices/ipin.sym} -700 -240 0 0 {name=p4 lab=vcas}
C {devices/ipin.sym} -700 -220 0 0 {name=p5 lab=data}
C {devices/ipin.sym} -700 -200 0 0 {name=p6 lab=data_b}
C {devices/iopin.sym} -700 -180 0 0 {name=p7 lab=monl}
C {devices/opin.sym} -700 -160 0 0 {name=p8 lab=led}
C {devices/ipin.sym} -700 -140 0 0 {name=p9 lab=prog_gate_b}
C {devices/ipin.sym} -700 -120 0 0 {name=p10 lab=prog_dummy}
C {devices/ipin.sym} -700 -100 0 0 {name=p11 lab=prog_col_b}
C {devices/ipin.sym} -700 -80 0 0 {name=p12 lab=write}
C {devices/ipin.sym} -700 -60 0 0 {name=p13 lab=mon_sel_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=MSRC L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l3 lab=sd}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l4 lab=vdd}
T {long source: gm/Id near 8/V at 0.25 uA} 40 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -120 0 0 {name=MCAS L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l5 lab=vcas}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l6 lab=sd}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l7 lab=d}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l8 lab=vdd}
T {wide cascode: low Vdsat for LED headroom} 40 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -240 0 0 {name=MGATE L=0.5 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -340 -240 0 0 {name=l9 lab=prog_gate_b}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l10 lab=col}
C {devices/lab_pin.sym} -300 -210 0 0 {name=l11 lab=g}
C {devices/lab_pin.sym} -300 -240 0 0 {name=l12 lab=vdd}
T {least size that allows a half-size dummy} -280 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -120 0 0 {name=MDUMMY L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -340 -120 0 0 {name=l13 lab=prog_dummy}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l14 lab=g}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l15 lab=g}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l16 lab=vdd}
T {half of MGATE: cancels its channel charge} -280 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 0 0 0 {name=MCOL L=0.5 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -340 0 0 0 {name=l17 lab=prog_col_b}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l18 lab=col}
C {devices/lab_pin.sym} -300 30 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} -300 0 0 0 {name=l20 lab=vdd}
T {drop under 1 mV at 2 uA} -280 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MEN L=0.5 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l22 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 lab=led}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
T {drop under 20 mV at 2 uA} 40 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=MMON L=0.5 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l25 lab=mon_sel_b}
C {devices/lab_pin.sym} 20 90 0 0 {name=l26 lab=led}
C {devices/lab_pin.sym} 20 150 0 0 {name=l27 lab=monl}
C {devices/lab_pin.sym} 20 120 0 0 {name=l28 lab=vdd}
T {same as MEN; off leakage in fA} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MLP1 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l29 lab=q}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 340 30 0 0 {name=l31 lab=qb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l32 lab=vdd}
T {weak pull-up: the write must win} 360 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 120 0 0 {name=MLN1 L=0.5 W=0.84 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} 340 90 0 0 {name=l34 lab=qb}
C {devices/lab_pin.sym} 340 150 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 340 120 0 0 {name=l36 lab=vss}
T {latch pull-down} 360 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 0 0 0 {name=MLP2 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 0 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 lab=vdd}
T {weak pull-up: the write must win} 600 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 120 0 0 {name=MLN2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 120 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 580 90 0 0 {name=l42 lab=q}
C {devices/lab_pin.sym} 580 150 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l44 lab=vss}
T {latch pull-down} 600 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 280 0 0 {name=MWR1 L=0.5 W=0.84 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 280 0 0 {name=l45 lab=write}
C {devices/lab_pin.sym} 340 250 0 0 {name=l46 lab=data}
C {devices/lab_pin.sym} 340 310 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 340 280 0 0 {name=l48 lab=vss}
T {access: twice the pull-up's strength} 360 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 280 0 0 {name=MWR2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 280 0 0 {name=l49 lab=write}
C {devices/lab_pin.sym} 580 250 0 0 {name=l50 lab=data_b}
C {devices/lab_pin.sym} 580 310 0 0 {name=l51 lab=qb}
C {devices/lab_pin.sym} 580 280 0 0 {name=l52 lab=vss}
T {access: twice the pull-up's strength} 600 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -240 0 0 {name=CSTORE model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l53 lab=g}
C {devices/lab_pin.sym} 240 -210 0 0 {name=l54 lab=vdd}
T {lower plate, 250 fF drawn} 280 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 480 -240 0 0 {name=CSTORE2 model=cap_mim_m3_2 W=8.8 L=10.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -270 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l57 lab=g}
T {stacked on CSTORE, 194 fF; its vdd top plate shields g} 520 -235 0 0 0.2 0.2 {}
