set ::clock_tree_built 1
source $::env(KADRO_SDC_FILE)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the timing repair failed: $message"
}
check_placement -verbose
