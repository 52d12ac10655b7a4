* junction leakage of one 5 V p+ diffusion at 70 C
* ---------------------------------------------------------------------------
* junction_leakage.sp    known-answer deck for the held-gate droop
* ---------------------------------------------------------------------------
* A 10 um^2 p+ drain in the vdd n-well, reverse-biased by 1.5 V, is the only
* path onto a 230 fF node. Source and drain are joined so that no channel
* current flows. The including test adds models, options and temperature.

vsupply vdd 0 5.0
xdiffusion node vdd node vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=10 pd=0 as=0 ps=0
chold node 0 230f
.ic v(node)=3.5
.tran 10u 16.7m 0 100u

.control
run
meas tran vstart find v(node) at=0.1m
meas tran vend find v(node) at=16.7m
echo "droop $&vstart $&vend" > leakage_measured.txt
.endc
.end
