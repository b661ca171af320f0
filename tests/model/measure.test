# Model bench measurements: step fit, INL tracking, spectrum

source [file join [file dirname [file dirname [file normalize [info script]]]] tester common.tcl]
source [file join $topDirectory model measure.tcl]

# first-order step of tau after a delay, sampled every 0.05 ns
proc step_wave {tau delay from to} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1200} {incr index} {
        set time [expr {$index * 0.05e-9}]
        lappend times $time
        if {$time < 10e-9 + $delay} {
            lappend values $from
        } else {
            lappend values [expr {$to + ($from - $to) * exp(-($time - 10e-9 - $delay) / $tau)}]
        }
    }
    return [list $times $values]
}

test measure-1.1 {rising step: tau and delay back} -body {
    lassign [step_wave 2.9e-9 0.8e-9 0 0.16] times values
    lassign [::idac::step_fit $times $values 10e-9 0 0.16] tau delay
    list [near $tau 2.9e-9 1e-12] [near $delay 0.8e-9 2e-12]
} -result {1 1}

test measure-1.2 {falling step: the same tau and delay} -body {
    lassign [step_wave 5.8e-9 0.3e-9 0.16 0] times values
    lassign [::idac::step_fit $times $values 10e-9 0.16 0] tau delay
    list [near $tau 5.8e-9 2e-12] [near $delay 0.3e-9 4e-12]
} -result {1 1}

test measure-1.3 {a step that never reaches 80 % is an error} -body {
    lassign [step_wave 2.9e-9 0.8e-9 0 0.1] times values
    ::idac::step_fit $times $values 10e-9 0 0.16
} -returnCodes error -match glob -result {no crossing of 0.128*}

test measure-1.4 {a step with no height is an error} -body {
    ::idac::step_fit {0 1 2} {0 0 0} 0 0.1 0.1
} -returnCodes error -result {the step has no height}

# model trace against the step: 0.1 ns points from the edge at 10 ns
proc step_trace {tau delay from to} {
    set trace {}
    for {set point 0} {$point < 400} {incr point} {
        set offset [expr {$point * 0.1e-9}]
        set level [expr {$offset < $delay ? $from : $to + ($from - $to) * exp(-($offset - $delay) / $tau)}]
        lappend trace [list $offset $level]
    }
    return $trace
}

test measure-5.1 {trace difference: the same step gives nothing, twice the tau gives its known gap} -body {
    lassign [step_wave 2.9e-9 0.8e-9 0 0.16] times values
    set same [lindex [::idac::trace_difference $times $values 10e-9 [step_trace 2.9e-9 0.8e-9 0 0.16] 0 40e-9] 0]
    lassign [::idac::trace_difference $times $values 10e-9 [step_trace 5.8e-9 0.8e-9 0 0.16] 0 40e-9] slow at
    # exp(-t/5.8) - exp(-t/2.9) peaks at t = 5.8 ln 2 = 4.02 ns, where it is 0.25
    list [expr {$same < 1e-5}] [near $slow [expr {0.25 * 0.16}] 2e-4] [near $at 4.8e-9 0.11e-9]
} -result {1 1 1}

test measure-5.2 {trace difference: only the window counts, in either order of the trace} -body {
    lassign [step_wave 2.9e-9 0.8e-9 0.16 0] times values
    set trace [step_trace 5.8e-9 0.8e-9 0.16 0]
    set late [lindex [::idac::trace_difference $times $values 10e-9 $trace 20e-9 40e-9] 0]
    set reversed [lindex [::idac::trace_difference $times $values 10e-9 [lreverse $trace] 20e-9 40e-9] 0]
    set expected [expr {0.16 * (exp(-19.2 / 5.8) - exp(-19.2 / 2.9))}]
    list [near $late $expected 2e-5] [expr {$late == $reversed}]
} -result {1 1}

test measure-5.3 {trace difference: a window with no point, a garbled point or a trace past the waveform is an error} -body {
    lassign [step_wave 2.9e-9 0.8e-9 0 0.16] times values
    list [catch {::idac::trace_difference $times $values 10e-9 [step_trace 2.9e-9 0.8e-9 0 0.16] 50e-9 60e-9}] \
        [catch {::idac::trace_difference $times $values 10e-9 {{1e-9 0.1} {2e-9 x}} 0 40e-9}] \
        [catch {::idac::trace_difference $times $values 10e-9 {{1e-9}} 0 40e-9}] \
        [catch {::idac::trace_difference $times $values 55e-9 [step_trace 2.9e-9 0.8e-9 0 0.16] 0 40e-9}]
} -result {1 1 1 1}

test measure-2.1 {tracking: the largest difference and its code, both orders} -body {
    set first {0 0.1 -0.2 0.05}
    set second {0 0.12 0.1 0.05}
    list [::idac::track $first $second] [::idac::track $second $first]
} -match glob -result {{0.3000* 2} {0.3000* 2}}

test measure-2.2 {tracking lists of unequal length is an error} -body {
    ::idac::track {0 1} {0 1 2}
} -returnCodes error -result {INL lists of 2 and 3 codes}

test measure-2.3 {tracking a list with a word in it is an error} -body {
    ::idac::track {0 x} {0 1}
} -returnCodes error -result {first INL list holds "x", not a number}

# sine in bin 41 of 1,024 with two spurs: a at bin 3 x 41 and b at bin 200
proc tones {a b} {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        set phase [expr {2 * acos(-1) * $n / 1024}]
        lappend samples [expr {sin(41 * $phase) + $a * sin(123 * $phase) + $b * cos(200 * $phase)}]
    }
    return $samples
}

test measure-3.1 {spectrum: SFDR from the larger spur, in either order} -body {
    set one [::idac::spectrum [tones 0.01 0.001] 41]
    set two [::idac::spectrum [tones 0.001 0.01] 41]
    list [near [dict get $one sfdr] 40 1e-6] [dict get $one spur_bin] \
        [near [dict get $two sfdr] 40 1e-6] [dict get $two spur_bin]
} -result {1 123 1 200}

test measure-3.6 {spectrum: each bin's level against the signal} -body {
    set levels [dict get [::idac::spectrum [tones 0.01 0.001] 41] dbc]
    list [llength $levels] [near [lindex $levels 40] 0 1e-9] [near [lindex $levels 122] -40 1e-6] \
        [near [lindex $levels 199] -60 1e-6]
} -result {511 1 1 1}

test measure-3.2 {spectrum: SNDR counts every spur} -body {
    set result [::idac::spectrum [tones 0.01 0.01] 41]
    list [near [dict get $result sndr] [expr {40 - 10 * log10(2)}] 1e-6] [near [dict get $result sfdr] 40 1e-6]
} -result {1 1}

test measure-3.3 {spectrum: a pure sine is held to the DFT's rounding} -body {
    expr {[dict get [::idac::spectrum [tones 0 0] 41] sfdr] > 150}
} -result 1

test measure-3.4 {spectrum: a record that is not a power of two is an error} -body {
    ::idac::spectrum [lrange [tones 0 0] 0 999] 41
} -returnCodes error -result {1000 samples, not a power of two}

test measure-3.5 {spectrum: a signal bin past half the rate is an error} -body {
    ::idac::spectrum [tones 0 0] 600
} -returnCodes error -result {the signal bin 600 is not inside 1 to 511}

test measure-4.1 {sine codes span the full scale and start at mid-scale} -body {
    set codes [::idac::sine_codes 1024 41]
    list [llength $codes] [lindex $codes 0] [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
} -result {1024 128 0 255}

cleanupTests
