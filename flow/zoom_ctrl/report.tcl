# ---------------------------------------------------------------------------
# report.tcl  Corner slack and SAR loop delays after routing
# ---------------------------------------------------------------------------
# Runs at the end of the final report, on the routed design with its
# extracted parasitics and the SDC's derate, and writes one section a check.
set report $::env(REPORTS_DIR)/6_zoom_ctrl.rpt
close [open $report w]

proc section { report title } {
  set stream [open $report a]
  puts $stream "==== $title"
  close $stream
}

# Drivers left without parasitics, each with the loads it drives. The
# tree's dummy loads and unused tie outputs drive none.
proc load_count { name } {
  set loads 0
  foreach net [get_nets -quiet -of_objects [get_pins $name]] {
    if {$net ne "NULL"} {
      incr loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
      incr loads [llength [get_ports -quiet -of_objects $net]]
    }
  }
  return $loads
}

section $report "parasitics"
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set stream [open $report a]
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {[string match "Found *" $name]} {
    puts $stream $name
  } elseif {$name ne ""} {
    puts $stream "$name drives [load_count $name]"
  }
}
close $stream

# Worst path of each group at each corner
foreach scene {slow fast} {
  section $report "setup $scene"
  report_checks -path_delay max -scenes $scene -sort_by_slack -group_path_count 1 \
    -format full_clock_expanded -digits 3 >> $report
  section $report "hold $scene"
  report_checks -path_delay min -scenes $scene -sort_by_slack -group_path_count 1 \
    -format full_clock_expanded -digits 3 >> $report
}

# ready rising at its pin, through ready's tree and the SAR register or the
# go gate, to d4..d0 and go
section $report "ready_to_register slow"
report_checks -path_delay max -scenes slow -rise_from [get_clocks ready] \
  -to [get_ports {pins_out[0] pins_out[1] pins_out[2] pins_out[3] pins_out[4] pins_out[5]}] \
  -format full_clock_expanded -digits 3 >> $report

# ready rising at its pin, through ready's tree and the unit selection
# register, to the sel pins
section $report "k_to_sel slow"
report_checks -path_delay max -scenes slow -rise_from [get_clocks ready] \
  -to [get_ports {sel[*]}] -format full_clock_expanded -digits 3 >> $report

section $report "end"
