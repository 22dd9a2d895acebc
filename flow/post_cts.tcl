# SDC_FILE is no longer set at this stage, so the path comes as KAURI_SDC.
set ::clock_tree_built 1
read_sdc $::env(KAURI_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the timing repair failed: $message"
}
check_placement -verbose
