# mendac_ctrl constraints

# 10 MHz clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# Every output drives one buffer input of the analog block and up to 300 um of wire at 0.1 fF/um, so 50 fF
# covers each of them.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Synchronous inputs
# code, half_scale and load are synchronous to clk. The sender's clock-to-output and wiring may take 30 ns,
# and no minimum is credited, so hold is checked against the bare clock edge.
set_input_delay -clock clk -max 30 [get_ports {code[*] half_scale load}]
set_input_delay -clock clk -min 0 [get_ports {code[*] half_scale load}]

# Asynchronous inputs
# pd and rst_n set or clear flops directly. The synchroniser makes their release safe for the sequencer, but
# rst_n clears the code register itself, so the same budget as the synchronous inputs times their release
# (recovery and removal) at every flop. Their assertion reaches the outputs only through set and clear arcs,
# which the timer does not trace.
set_input_delay -clock clk -max 30 [get_ports {pd rst_n}]
set_input_delay -clock clk -min 0 [get_ports {pd rst_n}]

# Outputs
# The analog block is not clocked, so the output delay is only a budget: every line must have switched
# within 80 ns of the edge.
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
