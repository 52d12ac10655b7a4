.subckt probe d g s vss
X0 d g s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=0.42 l=20
