# ============================================================================
# corner_slack.tcl
# Routed sequencer timed at one corner
# ============================================================================

# Each corner gets a session of its own, so that no clock latency of one
# corner enters the other. Both corners read the flow's own extraction at
# nominal RC, and the SDC's 5 % derate applies to wires as well as cells.
foreach library $::env(HABOC_LIBERTY) {
  read_liberty $library
}
read_db $::env(HABOC_ODB)
read_sdc $::env(HABOC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HABOC_SPEF)

# Paths for the record
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -digits 4 > $::env(HABOC_PATHS)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -digits 4 >> $::env(HABOC_PATHS)

# Worst slack, setup and recovery, then hold and removal
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
