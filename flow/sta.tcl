proc read_final_spef {} {
  sta::set_path_divider [lindex [exec grep -m1 DIVIDER $::env(DECODER_SPEF)] 1]
  read_spef $::env(DECODER_SPEF)
  sta::set_path_divider /
}

proc worst_slack {side} {
  set ends [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 1 -endpoint_path_count 1]
  if { [llength $ends] == 0 } {
    error "no $side path is constrained"
  }
  return [get_property [lindex $ends 0] slack]
}

# A clock tree's dummy loads drive no net, and every other driver must be annotated
proc check_annotation {} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set report [sta::redirect_string_end]
  puts $report
  foreach line [split $report "\n"] {
    set name [string trim $line]
    if { $name eq "" || [string match "Found *" $name] } {
      continue
    }
    set pin [get_pins -quiet $name]
    if { $pin eq "" } {
      error "driver $name has no parasitics"
    }
    set net [get_nets -quiet -of_objects $pin]
    if { $net in {"" NULL} } {
      continue
    }
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
      [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if { [llength $loads] > 0 } {
      error "the net of $name has loads but no parasitics"
    }
  }
}

# LOAD ONE CORNER
read_liberty $::env(DECODER_LIB)
read_db $::env(DECODER_ODB)
read_final_spef

# CONSTRAINTS WITH THE TREE BUILT
set ::clock_tree_built 1
source $::env(DECODER_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# The timer keeps each net's reduced model from the SDC's arrival query, so the SPEF is read again.
read_final_spef

# REPORTS
check_annotation
sta::redirect_string_begin
check_setup -verbose
set unconstrained [sta::redirect_string_end]
if { [string trim $unconstrained] ne "" } {
  error "check_setup is not clean:\n$unconstrained"
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4
write_sdc -no_timestamp $::env(DECODER_SDC_OUT)

# FIGURES
set figures [open $::env(DECODER_FIGURES) w]
puts $figures "setup_slack_ns = [worst_slack max]"
puts $figures "hold_slack_ns = [worst_slack min]"
close $figures
