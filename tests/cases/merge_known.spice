* merge_known.spice, three parallel fingers, one with its ends swapped
.subckt probe d g s vss
X0 d g s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.42 l=20
X1 s g d vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=20
X2 d g s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=3.0 as=0.1 ps=1.0 w=0.42 l=20
X3 d g s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=0.84 l=20
X4 d g n vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=0.42 l=20
X5 g d sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 d g 1e-16
.ends probe
