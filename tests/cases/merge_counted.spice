.subckt probe d g s vss
X0 d g s vss sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1.2 l=1.2 m=2
X1 d g s vss sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1.2
+ l=1.2
.ends probe
