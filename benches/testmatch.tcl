# idac test match: each unit at TEST against its step from code 112 to 128 as eighth in the order

set unit_ranks 1
source [file join [file dirname [info script]] core_dc.tcl]
set lsb 250e-9

set readings [test_readings]
set none [lindex $readings 22]

# Sweep the unit outermost, so each unit steps from 7 to 8 units on with it eighth.
set gates {}
for {set unit 0} {$unit < 18} {incr unit} { lappend gates "v(xdut.xslice$unit.xdrv_gon)" }
set rows [dc_sweep vunit 0 17 [file join $dir steps.txt] "i(vom) $gates" {vmsb 7 8}]
finish

set worst 0
for {set unit 0} {$unit < 18} {incr unit} {
    set low [lindex $rows [expr {2 * $unit}]]
    set high [lindex $rows [expr {2 * $unit + 1}]]
    foreach row [list $low $high] on {0 1} {
        if {([lindex $row [expr {1 + $unit}]] < 0.3 * $::env(SIGNOFF_VDDD)) != $on} {
            fail "unit $unit not [expr {$on ? {on} : {off}}] at code [expr {$on ? 128 : 112}]"
        }
    }
    set step [expr {[lindex $high 0] - [lindex $low 0]}]
    set at_test [expr {[lindex $readings $unit] - $none}]
    set error [expr {abs($step - $at_test) / $lsb}]
    if {$error > $worst} { set worst $error }
}

puts "none_na = [format %.4f [expr {1e9 * $none}]]"
puts "error_lsb = [format %.5f $worst]"
