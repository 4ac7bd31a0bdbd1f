# Worst slack of the routed SAR at one corner, with only that corner's Liberty loaded.
# scripts/sar_flow.py sets SAR_LIBERTY, SAR_ODB, SAR_SPEF and SAR_SDC.

if {[catch {
  set sta_recovery_removal_checks_enabled 1

  read_liberty $::env(SAR_LIBERTY)
  read_db $::env(SAR_ODB)
  read_sdc $::env(SAR_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(SAR_SPEF)

  set_cmd_units -time ns
  report_units
  report_parasitic_annotation
  check_setup -verbose
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
  report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
} message]} {
  puts stderr "sta.tcl: $message"
  exit 1
}
