# Routed offset_trim at one corner: extraction, then setup and hold slack
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RC_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# The SDC sets loads, which are timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(OFFSET_TRIM_SDC)
read_spef $::env(CORNER_SPEF)

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# A slack of 1e30 means that no path was timed.
foreach {name side} {setup_ns max hold_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} { error "no $side path was timed" }
  puts [format "%s = %.3f" $name $slack]
}
