# ---------------------------------------------------------------------------
# sections.tcl  Named sections of the logic flows' corner reports
# ---------------------------------------------------------------------------
# Sourced by each design's report.tcl at the end of the final report, on
# the routed design with its extracted parasitics and the SDC's derate.
# benches/logic_flow.py reads the sections back and fails on a missing or
# empty one.
set ::corner_scenes {slow fast}

proc open_report { name } {
  set report $::env(REPORTS_DIR)/$name
  close [open $report w]
  return $report
}

proc section { report title } {
  set stream [open $report a]
  puts $stream "==== $title"
  close $stream
}

proc checks { report title args } {
  section $report $title
  report_checks {*}$args -format full_clock_expanded -digits 3 >> $report
}

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------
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

proc parasitics { report } {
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
}

# ---------------------------------------------------------------------------
# Whole-design checks
# ---------------------------------------------------------------------------
# Worst path of each group at each corner
proc corner_groups { report } {
  foreach scene $::corner_scenes {
    checks $report "setup $scene" -path_delay max -scenes $scene -sort_by_slack -group_path_count 1
    checks $report "hold $scene" -path_delay min -scenes $scene -sort_by_slack -group_path_count 1
  }
}

# Constraint gaps: unclocked registers, unconstrained endpoints, missing
# port delays, loops. The section must stay empty.
proc constraint_gaps { report } {
  section $report "check_setup"
  check_setup -verbose >> $report
}
