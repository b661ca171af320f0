# ramp checks and INL, after each run of the ramp deck

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester idac_tester.tcl]

proc fail {message} {
    puts stderr "ramp_post: $message"
    exit 1
}

source [file join $root benches waveform.tcl]
set dir $::env(SIGNOFF_DIR)
set plan [read_plan [file join $root build ramp plan.txt] {ranks period sample_delay test_first ramp_first}]
set ranks [dict get $plan ranks]
set period [dict get $plan period]
set sample_delay [dict get $plan sample_delay]
set vddd $::env(SIGNOFF_VDDD)

# waveform table on a 1 ns grid
read_waveform [file join $dir ramp.txt] 1000
set out_column [column {i(v.xload.vr)}]
set test_column [column {i(v.xsup.vht)}]
set order_ok_column [column {v(order_ok)}]
for {set branch 0} {$branch < 22} {incr branch} {
    lappend gate_columns [column "v(xdut.xslice$branch.xdrv_gon)"]
    lappend select_columns [column "v(xdut.xslice$branch.xmux_tselb)"]
}

# Test mode: each code selects its own mux channel at the core, and 22 selects none.
set select_misses 0
set test_first [dict get $plan test_first]
for {set code 0} {$code <= 22} {incr code} {
    set time [expr {($test_first + $code) * $period + 35e-9}]
    for {set branch 0} {$branch < 22} {incr branch} {
        set selected [expr {[sample $time [lindex $select_columns $branch]] < 0.5 * $vddd}]
        if {$selected != ($branch == $code)} {
            puts stderr "ramp_post: test code $code, mux channel $branch [expr {$selected ? {selected} : {not selected}}]"
            incr select_misses
        }
    }
    dict set test_readings $code [sample $time $test_column]
}

# order load
set ramp_first [dict get $plan ramp_first]
set order_ok [expr {[sample [expr {$ramp_first * $period}] $order_ok_column] > 0.5 * $vddd}]

# The deck stops the run at the first unit out of the state that its rank gives (the stop
# lines in the stimulus) and logs the time where the run ended; ramp.txt runs on past a stop,
# filled with zeros. A run that ends early must name such a stop in its log.
set handle [open [file join $dir run.log]]
set log [read $handle]
close $handle
if {![regexp -line {^ramp_end_time (\S+)\s*$} $log -> last_time] || ![string is double -strict $last_time]} {
    fail "run.log gives no ramp_end_time"
}
set stopped 0
if {$last_time < ($ramp_first + 255) * $period + $sample_delay} {
    if {![regexp -line {condition met: stop.*$} $log stop_line]} {
        fail "the run ended at $last_time s, before the ramp's last code, and run.log names no stop"
    }
    puts stderr "ramp_post: the run stopped at [format %.4g $last_time] s, $stop_line"
    set stopped 1
}

# Ramp: every unit and bit in the state that the loaded order gives, parked units never on.
set state_misses $stopped
set currents {}
for {set code 0} {$code < 256} {incr code} {
    set time [expr {($ramp_first + $code) * $period + $sample_delay}]
    if {$stopped && $time > $last_time} { break }
    for {set branch 0} {$branch < 22} {incr branch} {
        set on [expr {[sample $time [lindex $gate_columns $branch]] < 0.5 * $vddd}]
        if {$on != [::idac::switched $ranks $code $branch]} {
            if {$state_misses < 10} {
                puts stderr "ramp_post: code $code, branch $branch [expr {$on ? {on} : {off}}]"
            }
            incr state_misses
        }
    }
    lappend currents [sample $time $out_column]
}

puts "test_select_misses = $select_misses"
puts "state_misses = $state_misses"
puts "order_ok = $order_ok"
puts "test_none_na = [format %.4f [expr {1e9 * [dict get $test_readings 22]}]]"

# A miss voids the INL measure: the DAC did not convert with the loaded order.
if {$select_misses == 0 && $state_misses == 0 && $order_ok} {
    set result [::idac::linearity $currents]
    puts "inl_lsb = [format %.4f [dict get $result inl]]"
    puts "dnl_lsb = [format %.4f [dict get $result dnl]]"
    puts "full_scale_ua = [format %.4f [expr {1e6 * ([lindex $currents 255] - [lindex $currents 0])}]]"
} else {
    puts stderr "ramp_post: inl_lsb not measured, the loaded order did not hold"
}
