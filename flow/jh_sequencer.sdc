current_design jh_sequencer

# CLOCK
# The period stays a plain number because the platform reads it with sed for ABC.
set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# TEST_EN is only sampled by the two-flop synchroniser, so it has no timing to CLK.
# RST_N needs no recovery check because at its release every flop but the first synchroniser
# stage is loaded with its reset value again.
set_false_path -from [get_ports {TEST_EN RST_N}]

# OUTPUTS
# The controls launch on the falling edge and the clock generator's mode latches close at the
# next rising edge, half a period later. A fifth of the period is kept for the wiring to
# jh_sha and the latches' set-up.
set_output_delay [expr {0.2 * $clk_period}] -clock CLK [all_outputs]
