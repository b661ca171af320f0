# demo readout: the TEST readings of each branch, or OUT and the switched units at each code

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester idac_tester.tcl]

proc fail {message} {
    puts stderr "demo_post: $message"
    exit 1
}

source [file join $root benches waveform.tcl]
set dir $::env(SIGNOFF_DIR)
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 0}]
set demo [file join $root build demo]
set plan [read_plan [file join $demo plan.txt] mode]
set vddd $::env(SIGNOFF_VDDD)

# waveform table on a 1 ns grid
read_waveform [file join $dir demo.txt] 100
set out_column [column {i(v.xload.vr)}]
set test_column [column {i(v.xsup.vht)}]
set order_ok_column [column {v(order_ok)}]
for {set branch 0} {$branch < 22} {incr branch} {
    lappend gate_columns [column "v(xdut.xslice$branch.xdrv_gon)"]
}

# Test mode: every branch and then none at TEST, written as the tester's measurement file.
if {[lindex [dict get $plan mode] 0] eq "readings"} {
    set plan [read_plan [file join $demo plan.txt] {mode read_times}]
    set names {}
    for {set unit 0} {$unit < 18} {incr unit} { lappend names u$unit }
    for {set bit 0} {$bit < 4} {incr bit} { lappend names b$bit }
    lappend names none
    set path [file join $demo readings_seed$seed.meas]
    set handle [open $path w]
    puts $handle "# TEST readings of the whole DAC at $::env(SIGNOFF_CORNER), mismatch seed $seed, amperes"
    # mean over the last 20 ns of each select, where the trapezoidal steps' ringing averages out
    foreach name $names time [dict get $plan read_times] {
        set sum 0.0
        for {set point 0} {$point <= 20} {incr point} {
            set sum [expr {$sum + [sample [expr {$time - $point * 1e-9}] $test_column]}]
        }
        set reading [expr {$sum / 21}]
        puts $handle "$name $reading"
        puts [format "%-5s %10.4f nA" $name [expr {1e9 * $reading}]]
    }
    close $handle
    puts "readings written to $path"
    exit 0
}

set plan [read_plan [file join $demo plan.txt] {mode ranks stream codes codes_first period sample_delay readings}]
set ranks [dict get $plan ranks]
set period [dict get $plan period]
set sample_delay [dict get $plan sample_delay]
set codes_first [dict get $plan codes_first]

# expected OUT from the part's own readings, none reading subtracted, in the loaded order
if {[catch {::idac::read_measurement [dict get $plan readings]} part]} { fail $part }
if {[catch {::idac::transfer [dict get $part units] $ranks [dict get $part bits]} predicted]} {
    fail $predicted
}
set lsb [expr {[lindex $predicted 255] / 255.0}]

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
set worst 0.0
puts [format "%5s %9s %9s %8s  %-4s  %s" code "OUT uA" "expected" "err LSB" bits \
    "units on at the drivers' gates / units the ranks switch on"]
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
    set out [sample $time $out_column]
    set expected_out [lindex $predicted $code]
    set error [expr {($out - $expected_out) / $lsb}]
    set worst [expr {max($worst, abs($error))}]
    set expected_bits [format %04b [expr {$code & 15}]]
    set mark [expr {$gate_units eq $rank_units && $bits eq $expected_bits ? "" : "   differs"}]
    puts [format "%5d %9.4f %9.4f %8.3f  %-4s  %s / %s%s" $code [expr {1e6 * $out}] \
        [expr {1e6 * $expected_out}] $error $bits [unit_text $gate_units] [unit_text $rank_units] $mark]
    incr cycle
}
puts ""
puts "order_ok = $order_ok"
puts "state_misses = $misses"
puts "error_max_lsb = [format %.3f $worst]"
if {$order_ok_reset || !$order_ok || $misses > 0} {
    fail "the loaded order did not hold"
}
