set ::clock_tree_built 1
source $::env(DECODER_SDC)

# The timer keeps the reduced nets from the SDC's arrival query, so parasitics are estimated again
estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
