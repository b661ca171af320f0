# routed decoder's timing at one corner

foreach name {TIMING_RESULTS TIMING_SDC TIMING_RULES TIMING_CORNER TIMING_LIBERTY TIMING_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)

# design, with this corner's Liberty alone
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics
# The flow's extraction rules are nominal. Resistance, coupling and ground capacitance are scaled
# by the medians of the kit's max and min rule sets (libs.tech/librelane/openrcx) over its nominal one.
set spread {slow {1.17 1.10 1.15} fast {0.83 0.90 0.85}}
lassign [dict get $spread $corner] resistance coupling ground
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
adjust_rc -res_factor $resistance -cc_factor $coupling -gndc_factor $ground
set spef [file rootname $::env(TIMING_REPORT)].spef
write_spef $spef
read_spef $spef

# Worst slack of one check of the synchronised reset, in ns, or none where no flop has it.
proc reset_slack {delay role} {
  set path_ends [find_timing_paths -path_group asynchronous -path_delay $delay]
  if { [llength $path_ends] == 0 } {
    return none
  }
  set path_end [lindex $path_ends 0]
  if { [$path_end check_role] ne $role } {
    return none
  }
  return [format %.4f [get_property $path_end slack]]
}

# reports
set report $::env(TIMING_REPORT)
set handle [open $report w]
puts $handle "corner $corner"
puts $handle "liberty $::env(TIMING_LIBERTY)"
puts $handle "parasitics $spef, resistance x $resistance, coupling x $coupling, ground x $ground"
puts $handle "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $handle "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $handle "recovery_slack [reset_slack max recovery]"
puts $handle "removal_slack [reset_slack min removal]"
close $handle
report_check_types -recovery -removal -format end >> $report
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input net fanout} >> $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input net fanout} >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report
