# demo readout: OUT and the switched units at each code

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester idac_tester.tcl]

proc fail {message} {
    puts stderr "demo_post: $message"
    exit 1
}

source [file join $root benches waveform.tcl]
set dir $::env(SIGNOFF_DIR)
set plan [read_plan [file join $root build demo plan.txt] {ranks stream codes codes_first period sample_delay}]
set ranks [dict get $plan ranks]
set period [dict get $plan period]
set sample_delay [dict get $plan sample_delay]
set codes_first [dict get $plan codes_first]
set vddd $::env(SIGNOFF_VDDD)

# waveform table on a 1 ns grid
read_waveform [file join $dir demo.txt] 100
set out_column [column {i(v.xload.vr)}]
set order_ok_column [column {v(order_ok)}]
for {set branch 0} {$branch < 22} {incr branch} {
    lappend gate_columns [column "v(xdut.xslice$branch.xdrv.gon)"]
}

# units in their loaded switching order
proc unit_text {units} {
    if {[llength $units] == 0} { return none }
    return [join [lsort -command by_rank $units] " "]
}
proc by_rank {first second} {
    expr {[lindex $::ranks $first] - [lindex $::ranks $second]}
}

# order load
proc level {time} {
    expr {[sample $time $::order_ok_column] > 0.5 * $::vddd}
}
set order_ok_reset [level [expr {$period + $sample_delay}]]
set order_ok [level [expr {$codes_first * $period + $sample_delay}]]
puts "stream loaded = [dict get $plan stream]"
puts "ORDER_OK after reset: [expr {$order_ok_reset ? {high} : {low}}], after the load:\
    [expr {$order_ok ? {high} : {low}}]"
puts ""

# codes
set misses 0
puts [format "%5s %9s  %-4s  %s" code "OUT uA" bits "units on at the drivers' gates / units the ranks switch on"]
set cycle $codes_first
foreach code [dict get $plan codes] {
    set time [expr {$cycle * $period + $sample_delay}]
    set gate_units {}
    set rank_units {}
    set bits ""
    for {set branch 0} {$branch < 22} {incr branch} {
        set on [expr {[sample $time [lindex $gate_columns $branch]] < 0.5 * $vddd}]
        set expected [::idac::switched $ranks $code $branch]
        if {$on != $expected} { incr misses }
        if {$branch < 18} {
            if {$on} { lappend gate_units $branch }
            if {$expected} { lappend rank_units $branch }
        } else {
            set bits "$on$bits"
        }
    }
    set out [expr {1e6 * [sample $time $out_column]}]
    set expected_bits [format %04b [expr {$code & 15}]]
    set mark [expr {$gate_units eq $rank_units && $bits eq $expected_bits ? "" : "   differs"}]
    puts [format "%5d %9.4f  %-4s  %s / %s%s" $code $out $bits [unit_text $gate_units] \
        [unit_text $rank_units] $mark]
    incr cycle
}
puts ""
puts "order_ok = $order_ok"
puts "state_misses = $misses"
if {$order_ok_reset || !$order_ok || $misses > 0} {
    fail "the loaded order did not hold"
}
