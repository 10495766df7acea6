# ---------------------------------------------------------------------------
# report.tcl  Corner slack and named checks of the conversion control
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] sections.tcl]

set report [open_report 6_zoom_ctrl.rpt]
parasitics $report
corner_groups $report

set clk_port    [get_ports {pins_in[0]}]
set cmp_port    [get_ports {pins_in[4]}]
set loop_ports  [get_ports {pins_out[0] pins_out[1] pins_out[2] pins_out[3] pins_out[4] pins_out[5]}]
set sar_data    [all_registers -clock ready -data_pins]
set sar_outputs [all_registers -clock ready -output_pins]
set ready_clear [all_registers -clock ready -async_pins]
set late_data   [all_registers -fall_clock clk -data_pins]

# ---------------------------------------------------------------------------
# Named checks at both corners
# ---------------------------------------------------------------------------
foreach scene $::corner_scenes {
  # cmp into the SAR register, against the comparator's lead and reset
  checks $report "cmp_setup $scene" -path_delay max -scenes $scene -from $cmp_port -to $sar_data
  checks $report "cmp_hold $scene" -path_delay min -scenes $scene -from $cmp_port -to $sar_data

  # clk rising releases the clears of the ready-clocked registers before
  # the first ready
  checks $report "clear_release $scene" -path_delay max -scenes $scene \
    -from [get_clocks clk] -to $ready_clear

  # clk falling clears the SAR register while late and rst take its state.
  # Such a path starts at the clk pin as data, which -from the clock would
  # not find.
  checks $report "clear_hold $scene" -path_delay min -scenes $scene \
    -fall_from $clk_port -through $sar_outputs -to $late_data -group_path_count 2 -endpoint_path_count 1
}
constraint_gaps $report

# ---------------------------------------------------------------------------
# Loop delays at the slow corner
# ---------------------------------------------------------------------------
# ready rising at its pin, through ready's tree and the SAR register or the
# go gate, to d4..d0 and go
checks $report "ready_to_register slow" -path_delay max -scenes slow \
  -rise_from [get_clocks ready] -to $loop_ports

# ready rising at its pin, through ready's tree and the unit selection
# register, to the sel pins
checks $report "k_to_sel slow" -path_delay max -scenes slow \
  -rise_from [get_clocks ready] -to [get_ports {sel[*]}]

section $report "end"
