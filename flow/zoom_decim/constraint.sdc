# ---------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the decimator
# ---------------------------------------------------------------------------
current_design zoom_decim

# ---------------------------------------------------------------------------
# Converter timing
# ---------------------------------------------------------------------------
set clk_period   500.0

# k and bs come from zoom_ctrl's unit-selection register, clocked by the
# sixth ready of each conversion, and change 40 to 160 ns after clk rises
set code_early   40.0
set code_late    160.0

# rst comes from zoom_ctrl's flop on clk falling and falls at most 4 ns
# after that edge
set reset_early  0.0
set reset_late   4.0

# The receiving logic takes word and valid at the next clk rising edge.
# The decimator's own share is 20 ns, and the rest of the period is left
# to the wires and the receiver.
set word_budget  20.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------------------
# Drive, load and derate
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# The crossing from zoom_ctrl's ready-clocked register to clk. k and bs are
# steady from 160 ns after one rising edge to 40 ns after the next.
set code_ports [get_ports {k[*] bs}]
set_input_delay -clock clk -max $code_late  $code_ports
set_input_delay -clock clk -min $code_early $code_ports

# rst is set at any time and released after clk falls, which recovery and
# removal check against the rising edges on either side
set reset_port [get_ports rst]
set_input_delay -clock clk -clock_fall -max $reset_late  $reset_port
set_input_delay -clock clk -clock_fall -min $reset_early $reset_port

# rate is a static input. Its setup from the clk edge is checked, so that
# every endpoint stays constrained, but it never changes near an edge and
# passes two flops of the RTL's own, so its hold is not bounded.
set rate_ports [get_ports {rate[*]}]
set_input_delay -clock clk 0.0 $rate_ports
set_false_path -hold -from $rate_ports

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
set word_ports [get_ports {word[*] valid}]
set_output_delay -clock clk -max [expr {$clk_period - $word_budget}] $word_ports
set_output_delay -clock clk -min 0.0 $word_ports
