# ---------------------------------------------------------------------------
# cts_names.tcl  Bracket-free names in the clock trees
# ---------------------------------------------------------------------------
# The tree builder names its buffers and nets after the clock ports
# (pins_in[0] and pins_in[3]). Names with such brackets are lost between the
# SPEF that the final report writes and reads back, which would leave the
# clock nets without parasitics, so the brackets are replaced here.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[regexp {(^|[^\\])\[} $name]} {
    $inst rename [string map {[ _ ] _} $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[llength [$net getBTerms]] == 0 && [regexp {(^|[^\\])\[} $name]} {
    $net rename [string map {[ _ ] _} $name]
  }
}
