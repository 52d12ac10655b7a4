v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* dac_unit.sch    one 31.25 nA sink of the current DAC
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 -300 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -260 -270 0 0 {name=p2 lab=mid1}
C {devices/iopin.sym} -260 -240 0 0 {name=p3 lab=mid2}
C {devices/iopin.sym} -260 -210 0 0 {name=p4 lab=mid3}
C {devices/iopin.sym} -260 -180 0 0 {name=p5 lab=mid4}
C {devices/ipin.sym} -260 -150 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -260 -120 0 0 {name=p7 lab=vss}
T {Five W 0.42 L 20 in series: W/L 1/238, gm/I 4.4 /V at 31.25 nA,
strong inversion so that 42 um^2 of gate holds 0.6 % a unit} 120 -330 0 0 0.2 0.2 {}
T {The inner nodes are pins, because the units of a bit
are drawn with their inner nodes joined} 120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=M1 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=M2 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=M3 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=M4 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -300 20 -270 {lab=out}
N 20 30 20 60 {lab=vss}
N -20 -240 -20 0 {lab=nbias}
N -60 -120 -20 -120 {lab=nbias}
N 20 -240 60 -240 {lab=vss}
N 20 -180 60 -180 {lab=vss}
N 20 -120 60 -120 {lab=vss}
N 20 -60 60 -60 {lab=vss}
N 20 0 60 0 {lab=vss}
N 60 -240 60 60 {lab=vss}
N 20 60 60 60 {lab=vss}
N 20 -210 -80 -210 {lab=mid1}
N 20 -150 -80 -150 {lab=mid2}
N 20 -90 -80 -90 {lab=mid3}
N 20 -30 -80 -30 {lab=mid4}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 60 60 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l4 lab=mid1}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l5 lab=mid2}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l6 lab=mid3}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l7 lab=mid4}
