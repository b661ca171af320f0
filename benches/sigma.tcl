# idac mismatch: branch currents at TEST at the corner, for the sigma figures of make mismatch

source [file join [file dirname [info script]] core_dc.tcl]

set readings [test_readings]
set iref [reference_current]
finish
set none [lindex $readings 22]
set units {}
foreach reading [lrange $readings 0 17] { lappend units [expr {$reading - $none}] }
set bits {}
foreach reading [lrange $readings 18 21] { lappend bits [expr {$reading - $none}] }

set mean [expr {[tcl::mathop::+ {*}$units] / 18.0}]
set square 0.0
foreach unit $units { set square [expr {$square + ($unit - $mean) ** 2}] }
set spread [expr {sqrt($square / 17.0) / $mean}]

puts "unit_mean_ua = [format %.5f [expr {1e6 * $mean}]]"
puts "unit_spread_pct = [format %.4f [expr {100 * $spread}]]"
puts "binary_error_pct = [format %.4f [expr {100 * ([tcl::mathop::+ {*}$bits] / (15.0 / 16 * $mean) - 1)}]]"
puts "bit0_error_pct = [format %.4f [expr {100 * ([lindex $bits 0] / ($mean / 16) - 1)}]]"
puts "reference_error_pct = [format %.4f [expr {100 * ($mean / $iref - 1)}]]"
