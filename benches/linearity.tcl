# idac linearity: test-mode selection at 25 C and 1.2 V, then code sweeps at the corner

source [file join [file dirname [info script]] core_dc.tcl]
set choice [select_at_test]
set selected [dict get $choice ranks]
set reset [::idac::reset_ranks 18 15]

# code sweeps at the corner
at_corner
lassign [code_sweeps sweeps [list binary $reset thermometer $reset thermometer $selected]] \
    binary reset_thermometer selected_thermometer
set iref [reference_current]
set before [::idac::linearity [::idac::superpose $reset_thermometer $binary]]
set after_currents [::idac::superpose $selected_thermometer $binary]
set after [::idac::linearity $after_currents]
finish

set full_scale [expr {[lindex $after_currents 255] - [lindex $after_currents 0]}]
set fs_error [expr {100.0 * ($full_scale / (16 * $iref) - 1)}]
set inl [dict get $after inl]
set inl_before [dict get $before inl]

puts "selected units: [dict get $choice subset]"
puts "reading_error_rms_na = [format %.4f [expr {1e9 * [dict get $choice error_rms]}]]"
puts "predicted_inl_lsb = [format %.4f [dict get $choice inl]]"
puts "inl_reset_lsb = [format %.4f $inl_before]"
puts "dnl_reset_lsb = [format %.4f [dict get $before dnl]]"
puts "inl_lsb = [format %.4f $inl]"
puts "dnl_lsb = [format %.4f [dict get $after dnl]]"
puts "iref_ua = [format %.5f [expr {1e6 * $iref}]]"
puts "fs_error_pct = [format %.4f $fs_error]"
puts "inl_improvement = [format %.3f [expr {$inl_before / $inl}]]"
