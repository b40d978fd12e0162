# Timing repair once the clock tree is built

# The port delays count from the registers' mean clock arrival, which exists
# only now, so the constraints are read again before the repair.
set ::clock_tree_built 1
read_sdc $::env(KRIMO_SDC_FILE)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the post-CTS repair failed: $message"
}
check_placement -verbose
