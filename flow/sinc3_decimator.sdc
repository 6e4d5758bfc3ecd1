# ==========================================================================
# sinc3_decimator.sdc    clock, port and derate constraints of the decimator
# ==========================================================================

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------
create_clock -name clk -period 500.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------
# The macro holds every D edge within 10 ns after the falling CLK edge
# (row d_edges_late) and bounds it no earlier than the edge itself.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports d]
set_input_delay -clock clk -clock_fall -min  0.0 [get_ports d]

# RST is asynchronous and only sets the two synchronizer flops.
set_false_path -from [get_ports rst]

# The word and its strobe are read on the next rising edge, with 50 ns
# left for the wiring and the receiving logic.
set_output_delay -clock clk -max 50.0 [get_ports {word[*] valid}]
set_output_delay -clock clk -min  0.0 [get_ports {word[*] valid}]

set_input_transition 1.0  [all_inputs]
set_load             0.02 [all_outputs]

# --------------------------------------------------------------------------
# Derate
# --------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
