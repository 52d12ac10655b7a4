v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* level_shifter.sch   1.8 V to 5 V cross-coupled level shifter
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {1.8 V input inverter} -40 -200 0 0 0.4 0.4 {}
T {Cross-coupled 5 V stage} 500 -380 0 0 0.4 0.4 {}
T {5 V line drivers} 1500 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vddl}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -100 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 -60 0 0 {name=p6 lab=out_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l101 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l102 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -110 2 0 {name=l103 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l104 sig_type=std_logic lab=vddl}
T {L=0.35 keeps its off leakage near 1 pA at ff, 70 C} 40 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 2 0 {name=l105 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -20 80 0 0 {name=l106 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 110 2 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 2 0 {name=l108 sig_type=std_logic lab=vss}
T {minimum width at the length of M1} 40 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -220 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 2 0 {name=l109 sig_type=std_logic lab=lvl_b}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l110 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -220 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {narrow long load, weak against the pull-down at fs} 540 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -220 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 2 0 {name=l113 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l114 sig_type=std_logic lab=lvl_b}
C {devices/lab_pin.sym} 1020 -250 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -220 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {matches M3} 1040 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 220 0 0 {name=M5 L=0.5 W=2.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 2 0 {name=l117 sig_type=std_logic lab=lvl_b}
C {devices/lab_pin.sym} 480 220 0 0 {name=l118 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 520 250 2 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 220 2 0 {name=l120 sig_type=std_logic lab=vss}
T {2x the load current at vdd/2, fs} 540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 220 0 0 {name=M6 L=0.5 W=2.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 2 0 {name=l121 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 980 220 0 0 {name=l122 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1020 250 2 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 220 2 0 {name=l124 sig_type=std_logic lab=vss}
T {matches M5} 1040 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -80 0 0 {name=M7 L=0.5 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -50 2 0 {name=l125 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l126 sig_type=std_logic lab=lvl_b}
C {devices/lab_pin.sym} 1520 -110 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -80 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {holds its data line high while a latch NMOS pulls on it} 1540 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 80 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 50 2 0 {name=l129 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l130 sig_type=std_logic lab=lvl_b}
C {devices/lab_pin.sym} 1520 110 2 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 80 2 0 {name=l132 sig_type=std_logic lab=vss}
T {pulls its data line low against a latch PMOS} 1540 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -80 0 0 {name=M9 L=0.5 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -50 2 0 {name=l133 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l134 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 2020 -110 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -80 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {matches M7} 2040 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 80 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 50 2 0 {name=l137 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1980 80 0 0 {name=l138 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 2020 110 2 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 80 2 0 {name=l140 sig_type=std_logic lab=vss}
T {matches M8} 2040 125 0 0 0.2 0.2 {}
