# ---------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the conversion control
# ---------------------------------------------------------------------------
current_design zoom_ctrl

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set clk_port   [get_ports {pins_in[0]}]
set rst_n_port [get_ports {pins_in[1]}]
set phi2_port  [get_ports {pins_in[2]}]
set ready_port [get_ports {pins_in[3]}]
set cmp_port   [get_ports {pins_in[4]}]
set fine_port  [get_ports {pins_in[5]}]

# d4..d0 and go
set loop_ports [get_ports {pins_out[0] pins_out[1] pins_out[2] pins_out[3] pins_out[4] pins_out[5]}]
set go_port    [get_ports {pins_out[5]}]
# sel, k, bs and dout
set code_ports [get_ports {sel[*] pins_out[6] pins_out[7] pins_out[8] pins_out[9] pins_out[10]
                           pins_out[11] pins_out[12] pins_out[13] pins_out[14] pins_out[15] pins_out[16]}]
# late, rst, rstb, pre and preb
set line_ports [get_ports {pins_out[17] pins_out[18] pins_out[19] pins_out[20] pins_out[21]}]

# ---------------------------------------------------------------------------
# Converter timing
# ---------------------------------------------------------------------------
# Comparator cycles are taken from the ready pulses of sar_codes, in which
# the co-simulated logic answers within a nanosecond. The shortest cycle is
# 11.1 ns at ss_cold, the corner that the slow Liberty stands for, and
# ready's period is set below it. At ff_hot it is 7.1 ns, 1.6 times shorter,
# while the fast Liberty's gates are 2.6 to 3.3 times faster than the slow
# one's, so the same period also bounds the fast corner.
set clk_period    500.0
set ready_period  10.0

# Earliest first and sixth ready after clk rises, 7.7 ns and 45.7 ns at ff_hot
set first_ready   7.0
set sixth_ready   40.0

# Comparator clock to ready with 1 mV at ss_cold (comp_speed)
set comp_decision 2.8

# ready follows cmp through the comparator's or2_2 and dlygate4sd3_1, 0.51 ns
# in the fast Liberty into 20 fF. The transistor-level cells give 0.47 ns
# at ff_hot (comp_speed's deck, outp rising to ready rising), less than the
# fast Liberty, so the lead is set below both. cmp falls only once go has
# fallen and the comparator has reset, through sar_delay's and2_2 and the
# output buf_2, 0.2 ns in the fast Liberty.
set cmp_lead      0.45
set cmp_reset     0.2

# go follows phi2, which falls within 3 ns of clk rising, by 2 ns. The d
# outputs cleared at clk falling are held to the same bound, far inside
# the low phase.
set go_budget     5.0
# sel has 88 ns from the sixth ready (150 ns at the latest) to its setup
# before phi2, of which the logic takes 10 ns
set code_budget   10.0
# rst and pre reach their line buffers before phi2 rises, 8 ns after clk falls
set line_budget   4.0
set reset_budget  10.0

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
create_clock -name clk   -period $clk_period   $clk_port
create_clock -name ready -period $ready_period $ready_port

# The comparator launches cmp a gate ahead of ready. This virtual copy of
# ready stands for that edge at the pins, with no latency of its own.
create_clock -name cmp_edge -period $ready_period

# No clock uncertainty is set. clk's jitter is negligible against 500 ns,
# and ready's period is already its shortest measured cycle.

# ---------------------------------------------------------------------------
# Drive, load and derate
# ---------------------------------------------------------------------------
# Kit buf_2 drivers stand for the board and the comparators' output
# buffers, and ready comes from the comparator's dlygate4sd3_1. Every
# output drives one buf_1 or drv_buf input (2.3 fF) beside the logic.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlygate4sd3_1 -pin X $ready_port
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# cmp is taken by the SAR register on the ready edge that it precedes
set_input_delay -clock cmp_edge -max [expr {-$cmp_lead}] $cmp_port
set_multicycle_path 0 -setup -from [get_clocks cmp_edge]

# Hold counts from go falling at its own pin, so that the logic's ready to
# go delay is credited at each corner. ready's rising edge makes go fall,
# and -clock_fall names that falling edge at the reference pin. The hold
# check stays on the same ready edge, as the multicycle above is on
# cmp_edge alone.
set_input_delay -clock ready -clock_fall -min $cmp_reset -reference_pin $go_port -add_delay $cmp_port

# fine is decided once clkf rises, 3 to 6 ns after clk, and holds until
# phi2 rises
set_input_delay -clock clk -max 10.0 $fine_port
set_input_delay -clock clk -min 3.0  $fine_port

# phi2 falls 1 to 3 ns after clk rises
set_input_delay -clock clk -max 3.0 $phi2_port
set_input_delay -clock clk -min 1.0 $phi2_port

# rst_n is asserted at any time and released through the synchroniser
set_input_delay -clock clk 0.0 $rst_n_port
set_max_delay $reset_budget -from $rst_n_port -to [all_registers -async_pins]
set_max_delay $reset_budget -from $rst_n_port -to [all_outputs]
set_false_path -hold -from $rst_n_port

# The synchronised reset falls only with rst_n, never on a clk edge,
# because its second stage takes a 1 from the first, which is cleared
# together with it
set reset_pins [get_pins -of_objects [get_cells {reset_sync[1]*}] -filter "direction == output"]
set_false_path -from [get_clocks clk] -fall_through $reset_pins

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# Taken at the pins, within the budgets below
set_output_delay -clock ready 0.0 $loop_ports
set_output_delay -clock clk   0.0 $code_ports
set_output_delay -clock clk -clock_fall 0.0 $line_ports

# d4..d0 and go settle before the comparator can be clocked again
set_max_delay [expr {$ready_period - $comp_decision}] -from [get_clocks ready] -to $loop_ports
set_max_delay $go_budget -from [get_clocks clk] -to $loop_ports

# clk holds go low itself while its falling edge clears the SAR register,
# so the clear never reaches go
set_false_path -fall_from [get_clocks clk] -through [all_registers -clock ready -output_pins] -to $go_port

set_max_delay $code_budget -from [get_clocks ready] -to $code_ports
set_max_delay $line_budget -from [get_clocks clk]   -to $line_ports

# ---------------------------------------------------------------------------
# Unit selection
# ---------------------------------------------------------------------------
# The DWA pointer moves on the sixth ready of a conversion and is used next
# on the sixth ready of the following one
set pointer_regs [get_cells {pointer[*]*}]
if {[llength $pointer_regs] != 5} {
  error "expected the 5 pointer registers, found [llength $pointer_regs]"
}
set_multicycle_path 6 -setup -from $pointer_regs
set_multicycle_path 5 -hold  -from $pointer_regs

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# D pins alone: the timer's -data_pins also returns clear and preset pins,
# and a bound set on those later replaces an earlier one
proc d_pins { data_pins async_pins } {
  set async {}
  foreach pin $async_pins {
    dict set async [get_full_name $pin] 1
  }
  set pins {}
  foreach pin $data_pins {
    if {![dict exists $async [get_full_name $pin]]} {
      lappend pins $pin
    }
  }
  return $pins
}

# clk rising releases the SAR register's clear and the synchronised reset,
# and enables the unit selection. ready pulses only after that, so each
# path is bounded by the earliest ready that can take it. Both ends count
# from their ports, whose spacing is known, so clock latency is kept.
set ready_async_pins [all_registers -clock ready -async_pins]
set ready_d_pins     [d_pins [all_registers -clock ready -data_pins] $ready_async_pins]
set late_d_pins      [d_pins [all_registers -fall_clock clk -data_pins] \
                             [all_registers -fall_clock clk -async_pins]]
set_max_delay $first_ready -from [get_clocks clk] -to $ready_async_pins
set_max_delay $sixth_ready -from [get_clocks clk] -to $ready_d_pins

# ready is idle when clk rises, and a ready edge near clk falling belongs
# to a late conversion, which is abandoned, so no hold bound applies
set_false_path -hold -from [get_clocks clk] -to [get_clocks ready]

# late, rst and the preset flops take the SAR state at clk falling. A
# conversion that finishes one comparator cycle before that must not be
# flagged late. Only a late conversion moves the SAR state near that edge,
# so hold is not bounded, while the clear at the same edge keeps its own
# hold check, launched by clk.
set_max_delay $ready_period -from [get_clocks ready] -to $late_d_pins
set_false_path -hold -from [get_clocks ready] -to [get_clocks clk]
