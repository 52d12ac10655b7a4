.subckt probe d g
C0 d g 1e-16
.ends probe
