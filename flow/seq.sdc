# ------------------------------------------------------------
# seq.sdc : sequencer clock, ports and derate
# ------------------------------------------------------------

current_design seq

# clock
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The bench and the host drive CLK and PD with 1 ns edges.
set_input_transition 1.0 [all_inputs]

# PD comes from the host at any phase of CLK. Its release is taken by the two
# synchroniser flops, and every other flop keeps its cleared value until
# EN_BIAS rises, so paths from PD are false. The delay only keeps the port
# constrained for repair.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports pd]
set_false_path -from [get_ports pd]

# The host captures READY and READY_BB on the next CLK edge. A fifth of the
# period is left for the pin, its wire and the host's setup. The enables get
# the same budget, which bounds their skew at the analog blocks.
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# Each enable drives a kit inverter pair (inv_2, 4.5 fF) and its wire. READY
# and READY_BB each drive a pin of the macro, taken as 50 fF.
set_load 0.010 [get_ports {en_bias en_vco en_mix}]
set_load 0.050 [get_ports {ready ready_bb}]

# 5 % on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
