# Sequencer through the OpenROAD flow

flow/run.tcl takes rtl/test_sequencer.sv through the stock OpenROAD flow on
sky130hd from scratch into build/flow, with the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd as its two corners, a
10 MHz clock, 20 % of the period as input and output budget and a 5 % derate.
Both Liberty corners lie outside the logic supply range of 1.71 to 1.89 V and
0 to 70 C, so the slack is pessimistic at both ends. The stock final report
gives only one worst slack over both corners, so flow/corner_slack.tcl is
sourced at the end of the final report (POST_FINAL_REPORT_TCL) and writes each
corner's setup and hold slack, on the routed parasitics, to
6_corner_slack.rpt. The route violation count is the final count in the
detailed router's metrics (5_2_route.json).

The results of `signoff sim signoff/column.toml flow --corner tt` are given
in the following table (318 cells after synthesis).

| Figure               | Value  | Unit |
|----------------------|--------|------|
| route violations     | 0      |      |
| setup slack, slow    | 77.57  | ns   |
| hold slack, slow     | 0.884  | ns   |
| setup slack, fast    | 79.02  | ns   |
| hold slack, fast     | 0.123  | ns   |

The flow runs on two threads (NUM_CORES), so that it can run beside the
ngspice benches. `tclsh flow/run.tcl` then took 133 s of wall time and
2 min 42 s of CPU time, with the figures above unchanged. The first run, on
all eight threads, took 197 s of wall time and 7 min of CPU time while other
simulations shared the machine. The flow's own `make lvs` fails as installed on
sky130hd, so it is not run.
