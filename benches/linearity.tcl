# idac linearity: test-mode selection at 25 C and 1.2 V, then code sweeps at the corner

source [file join [file dirname [info script]] core_dc.tcl]
set test_temp 25
set test_vdd 1.2

# test-mode readings at 25 C and 1.2 V
spice "option temp=$test_temp\nalter va dc=$test_vdd\nalter vd dc=$test_vdd"
set readings [test_readings]

# Tester error on every reading, none included, seeded from the run's sample; a run without a
# sample takes seed 0.
set seed 0
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} { set seed $::env(SIGNOFF_SEED) }
if {[catch {::idac::reading_errors [llength $readings] $::idac::reading_rms $seed} errors]} { fail $errors }
set readings [lmap reading $readings error $errors {expr {$reading + $error}}]
set square 0.0
foreach error $errors { set square [expr {$square + $error ** 2}] }
set error_rms [expr {sqrt($square / [llength $errors])}]

set names {}
for {set unit 0} {$unit < 18} {incr unit} { lappend names u$unit }
for {set bit 0} {$bit < 4} {incr bit} { lappend names b$bit }
lappend names none
set handle [open [file join $dir part.meas] w]
puts $handle "# TEST readings at $test_temp C and $test_vdd V, amperes, with a\
    [format %g [expr {1e9 * $::idac::reading_rms}]] nA rms tester error from seed $seed"
foreach name $names reading $readings { puts $handle "$name $reading" }
close $handle

# selection
if {[catch {::idac::read_measurement [file join $dir part.meas]} part]} { fail $part }
set choice [::idac::select $part]
set selected [dict get $choice ranks]
set reset [::idac::reset_ranks 18 15]

# code sweeps at the corner
spice "option temp=$::env(SIGNOFF_TEMP)
alter va dc=$::env(SIGNOFF_VDD)
alter vd dc=$::env(SIGNOFF_VDDD)"
set thermometer_codes {}
set gray_codes {}
for {set index 0} {$index < 16} {incr index} {
    lappend thermometer_codes [expr {16 * $index}]
    lappend gray_codes [expr {$index ^ ($index >> 1)}]
}
set binary_gray [sweep binary vlsb $reset $gray_codes]
set binary [lrepeat 16 {}]
foreach code $gray_codes current $binary_gray { lset binary $code $current }
set before [::idac::linearity [transfer [sweep reset vmsb $reset $thermometer_codes] $binary]]
set after_currents [transfer [sweep selected vmsb $selected $thermometer_codes] $binary]
set after [::idac::linearity $after_currents]
finish

set full_scale [expr {[lindex $after_currents 255] - [lindex $after_currents 0]}]
set fs_error [expr {100.0 * ($full_scale / (16 * $iref) - 1)}]
set inl [dict get $after inl]
set inl_before [dict get $before inl]

puts "selected units: [dict get $choice subset]"
puts "reading_error_rms_na = [format %.4f [expr {1e9 * $error_rms}]]"
puts "predicted_inl_lsb = [format %.4f [dict get $choice inl]]"
puts "inl_reset_lsb = [format %.4f $inl_before]"
puts "dnl_reset_lsb = [format %.4f [dict get $before dnl]]"
puts "inl_lsb = [format %.4f $inl]"
puts "dnl_lsb = [format %.4f [dict get $after dnl]]"
puts "fs_error_pct = [format %.4f $fs_error]"
puts "inl_improvement = [format %.3f [expr {$inl_before / $inl}]]"
