v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* precharge.sch   replica pixel and unity-gain column buffer
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Replica pixel} -100 -380 0 0 0.4 0.4 {}
T {Unity-gain OTA} 600 -380 0 0 0.4 0.4 {}
T {Column switch} 1450 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=vcas}
C {devices/ipin.sym} -700 -280 0 0 {name=p4 lab=ntail}
C {devices/iopin.sym} -700 -240 0 0 {name=p5 lab=rep}
C {devices/ipin.sym} -700 -200 0 0 {name=p6 lab=pre_b}
C {devices/opin.sym} -700 -160 0 0 {name=p7 lab=drv}
C {devices/ipin.sym} -700 -120 0 0 {name=p8 lab=sense}
C {devices/iopin.sym} -700 -80 0 0 {name=p9 lab=col}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 2 0 {name=l101 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l102 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -240 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {same as the pixel source} 40 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l105 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l106 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l107 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {same as the pixel cascode} 40 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -150 0 0 {name=M3 L=0.5 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -120 2 0 {name=l109 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -180 2 0 {name=l111 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} -380 -150 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {pixel gate switch, held on} -360 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=M4 L=0.5 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 2 0 {name=l113 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} -20 120 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 90 2 0 {name=l115 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 20 120 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {pixel column switch, held on} 40 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 60 0 0 {name=M5 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 2 0 {name=l117 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 60 0 0 {name=l118 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 620 90 2 0 {name=l119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 60 2 0 {name=l120 sig_type=std_logic lab=vss}
T {input pair, weak inversion at 2 uA} 640 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 60 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l121 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 980 60 0 0 {name=l122 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 90 2 0 {name=l123 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 60 2 0 {name=l124 sig_type=std_logic lab=vss}
T {matches M5} 1040 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M7 L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 2 0 {name=l125 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l126 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {wide for low Vsg, keeps the input range up to 4.6 V} 640 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M8 L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 2 0 {name=l129 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l130 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1020 -230 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {matches M7} 1040 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 280 0 0 {name=M9 L=4 W=8 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 250 2 0 {name=l133 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 280 0 0 {name=l134 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 820 310 2 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 280 2 0 {name=l136 sig_type=std_logic lab=vss}
T {4x the 1 uA bias diode} 840 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -60 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l137 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l138 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 1520 -90 2 0 {name=l139 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 1520 -60 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {Ron with 1.5 pF far faster than the 2.5 MHz loop} 1540 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 120 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 90 3 0 {name=l141 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 1300 150 1 0 {name=l142 sig_type=std_logic lab=vss}
T {200 fF, 72 deg margin with col open, 50 deg without} 1340 165 0 0 0.2 0.2 {}
