# ---------------------------------------------------------------------------
# report.tcl  Corner slack, named checks and area of the decimator
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] .. zoom_ctrl sections.tcl]

set report [open_report 6_zoom_decim.rpt]
parasitics $report
corner_groups $report

set code_ports  [get_ports {k[*] bs}]
set reset_port  [get_ports rst]
set word_ports  [get_ports {word[*] valid}]
set clear_pins  [all_registers -async_pins]

# ---------------------------------------------------------------------------
# Named checks
# ---------------------------------------------------------------------------
# k and bs from zoom_ctrl's ready-clocked register into clk's flops
checks $report "k_bs_crossing setup slow" -path_delay max -scenes slow -from $code_ports
checks $report "k_bs_crossing hold fast" -path_delay min -scenes fast -from $code_ports

foreach scene $::corner_scenes {
  checks $report "rst_recovery $scene" -path_delay max -scenes $scene -from $reset_port -to $clear_pins
  checks $report "rst_removal $scene" -path_delay min -scenes $scene -from $reset_port -to $clear_pins
  checks $report "word_setup $scene" -path_delay max -scenes $scene -to $word_ports \
    -group_path_count [llength $word_ports] -endpoint_path_count 1
  checks $report "word_hold $scene" -path_delay min -scenes $scene -to $word_ports
}
constraint_gaps $report

# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------
# Standard cells without fill and taps, and the core that holds them
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    set cells [expr {$cells + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
}
set core [$block getCoreArea]
section $report "area"
set stream [open $report a]
puts $stream [format "cells_um2 %.1f" $cells]
puts $stream [format "core_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
close $stream

section $report "end"
