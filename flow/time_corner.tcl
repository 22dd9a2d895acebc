read_liberty $::env(KAURI_LIB)
read_db $::env(KAURI_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KAURI_RCX)
write_spef $::env(KAURI_SPEF)
read_spef $::env(KAURI_SPEF)

# CONSTRAINTS
# The SDC's port budgets look for the built tree, so the flag must be set before it is read.
set ::clock_tree_built 1
read_sdc $::env(KAURI_SDC)
set_propagated_clock [all_clocks]

# REPORTS
puts "== units"
report_units
puts "== annotation"
# Unused adder outputs (SUM, COUT) sit on nets of one pin, which have no parasitics to extract.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated [sta::redirect_string_end]
puts -nonewline $unannotated
set loaded 0
foreach line [split $unannotated "\n"] {
  if { ![string match " *" $line] } { continue }
  set name [string trim $line]
  if { [string first / $name] < 0 } {
    incr loaded
    continue
  }
  set net [[get_pins $name] net]
  if { $net ne "NULL" && [llength [get_pins -of_objects $net]] > 1 } {
    incr loaded
  }
}
puts "Unannotated drivers with loads: $loaded"
puts "== check_setup"
check_setup -verbose
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== power"
report_power
puts "== cells"
report_cell_usage
puts "== end"

report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -format end > $::env(KAURI_PATHS)
report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -format summary >> $::env(KAURI_PATHS)
report_checks -path_delay max -fields {fanout cap slew} >> $::env(KAURI_PATHS)
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 1 -format end >> $::env(KAURI_PATHS)
