# ---------------------------------------------------------------------------
# power.tcl  Decimator power from simulated switching activity
# ---------------------------------------------------------------------------
# One Liberty corner a run: the routed design, its parasitics and the
# activity that benches/decim_power.sv dumped from the routed netlist.
foreach name {POWER_LIB POWER_CORNER ODB SDC SPEF VCD SCOPE REPORT} {
  if {![info exists ::env($name)]} {
    error "power.tcl needs $name"
  }
}

read_liberty $::env(POWER_LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

set stream [open $::env(REPORT) a]
puts $stream "==== power $::env(POWER_CORNER)"
close $stream

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation >> $::env(REPORT)
report_power -digits 4 >> $::env(REPORT)
