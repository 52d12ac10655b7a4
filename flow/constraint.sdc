# ---------------------------------------------------------------------------
# constraint.sdc    10 MHz clock and port budgets of the sequencer
# ---------------------------------------------------------------------------

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# port budgets
set_input_delay  [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
