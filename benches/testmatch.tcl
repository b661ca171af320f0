# idac test match: each unit at TEST against its step from code 112 to 128 as eighth in the order

source [file join [file dirname [info script]] core_dc.tcl]
set lsb 250e-9

set readings [test_readings]
set none [lindex $readings 22]

# Ranks with the given unit eighth (rank 7) and the others filling ranks 0 to 6 and 8 to 14 in
# index order; the last two park.
proc eighth_ranks {unit} {
    set ranks {}
    set place 0
    for {set other 0} {$other < 18} {incr other} {
        if {$other == $unit} {
            lappend ranks 7
            continue
        }
        lappend ranks [expr {$place < 7 ? $place : ($place < 14 ? $place + 1 : 15)}]
        incr place
    }
    return $ranks
}

# each unit steps from 7 to 8 units on with it eighth
set states {}
for {set unit 0} {$unit < 18} {incr unit} {
    set ranks [eighth_ranks $unit]
    lappend states [list [code_levels $ranks 112] 1] [list [code_levels $ranks 128] 1]
}
set rows [run_states steps $states]
finish

set worst 0
for {set unit 0} {$unit < 18} {incr unit} {
    set low [lindex $rows [expr {2 * $unit}]]
    set high [lindex $rows [expr {2 * $unit + 1}]]
    foreach row [list $low $high] on {0 1} {
        set gate [lindex $row [expr {[dict get $column gates] + $unit}]]
        if {($gate < 0.3 * $::env(SIGNOFF_VDDD)) != $on} {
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
