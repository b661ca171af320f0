# Real-number model: known answers through the run harness

source [file join [file dirname [file dirname [file normalize [info script]]]] tester common.tcl]

set model [file join $topDirectory build model run.vvp]
if {![file exists $model]} {
    error "no $model; run make model first"
}

# A part with every branch at its nominal current and no output conductance.
proc nominal {} {
    set parameters {}
    for {set unit 0} {$unit < 18} {incr unit} {
        lappend parameters i_u$unit 4e-6 g_u$unit 0
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend parameters i_b$bit [expr {0.25e-6 * (1 << $bit)}] g_b$bit 0
    }
    lappend parameters i_zero 0 i_none 0 r_load 2500 v_hold 0.08 tau_ns 2.9 delay_ns 0.3
    return $parameters
}

proc reverse_ranks {} {
    set ranks {}
    for {set unit 0} {$unit < 18} {incr unit} {
        lappend ranks [expr {$unit < 15 ? 14 - $unit : 15}]
    }
    return $ranks
}

# Runs the model on a parameter list (or file text), an order and codes; returns the samples.
# Options go to the harness as they are (+sample_ns=..., +trace=...).
proc run_model {parameters ranks codes args} {
    if {[llength $parameters] % 2 == 0} {
        set text {}
        foreach {name value} $parameters { append text "$name $value\n" }
    } else {
        set text [lindex $parameters 0]
    }
    set parameterFile [makeFile $text model.params]
    set streamFile [makeFile [::idac::stream $ranks] model.stream]
    set codeFile [makeFile [join $codes \n] model.codes]
    set sampleFile [file join [temporaryDirectory] model.samples]
    file delete $sampleFile
    exec vvp -n $::model +model_parameters=$parameterFile +stream=$streamFile \
        +codes=$codeFile +samples=$sampleFile {*}$args
    set channel [open $sampleFile]
    set samples {}
    while {[gets $channel line] >= 0} {
        lappend samples [lindex $line 1]
    }
    close $channel
    return $samples
}

proc ramp_codes {} {
    set codes {}
    for {set code 0} {$code < 256} {incr code} { lappend codes $code }
    return $codes
}

proc with {parameters name value} {
    dict set parameters $name $value
    return $parameters
}

# known answers
test model-1.1 {nominal part: no INL or DNL and the ideal full scale} -body {
    set samples [run_model [nominal] [::idac::reset_ranks 18 15] [ramp_codes]]
    set result [::idac::linearity $samples]
    list [expr {[dict get $result inl] < 1e-4}] [expr {[dict get $result dnl] < 1e-4}] \
        [near [expr {[lindex $samples 255] - [lindex $samples 0]}] 63.75e-6 1e-10]
} -result {1 1 1}

# Unit 0 at 4.4 uA: the endpoint LSB is 64.15 uA / 255, and the step of 0.4 uA comes at the
# code that switches unit 0, which is 16 in the reset order and 240 with the ranks reversed.
set lsb [expr {64.15e-6 / 255}]
set expected [expr {(16 * 0.25e-6 + 0.4e-6) / $lsb - 16}]

test model-1.2 {one unit 10% high, reset order: INL peak at code 16} -body {
    set samples [run_model [with [nominal] i_u0 4.4e-6] [::idac::reset_ranks 18 15] [ramp_codes]]
    set result [::idac::linearity $samples]
    list [dict get $result inl_code] [near [dict get $result inl] $expected 1e-4] \
        [near [lindex [dict get $result inl_list] 16] $expected 1e-4]
} -result {16 1 1}

test model-1.3 {one unit 10% high, ranks reversed: INL peak at code 239} -body {
    set samples [run_model [with [nominal] i_u0 4.4e-6] [reverse_ranks] [ramp_codes]]
    set result [::idac::linearity $samples]
    list [dict get $result inl_code] [near [dict get $result inl] $expected 1e-4] \
        [near [lindex [dict get $result inl_list] 239] [expr {-$expected}] 1e-4]
} -result {239 1 1}

test model-1.4 {one bit 10% high gives its DNL at every code that sets it alone} -body {
    set samples [run_model [with [nominal] i_b3 2.2e-6] [::idac::reset_ranks 18 15] [ramp_codes]]
    set result [::idac::linearity $samples]
    set lsb [expr {([lindex $samples 255] - [lindex $samples 0]) / 255}]
    # code 8 gains 0.2 uA over code 7; code 16 loses it again
    list [near [lindex [dict get $result dnl_list] 7] [expr {(2.2e-6 - 7 * 0.25e-6) / $lsb - 1}] 1e-4] \
        [near [lindex [dict get $result dnl_list] 15] [expr {(4e-6 - 2.2e-6 - 7 * 0.25e-6) / $lsb - 1}] 1e-4]
} -result {1 1}

# Output conductance: full scale settles where (sum of I + G v_hold) / (1 + r_load G) puts it,
# with G the conductance of the 15 units on, less what is left of the step 37.7 ns after it starts.
test model-2.1 {output conductance lowers full scale as the load equation gives} -body {
    set parameters [nominal]
    for {set unit 0} {$unit < 18} {incr unit} { dict set parameters g_u$unit 1e-7 }
    set samples [run_model $parameters [::idac::reset_ranks 18 15] {0 255}]
    set conductance [expr {15 * 1e-7}]
    set full [expr {(63.75e-6 + $conductance * 0.08) / (1 + 2500 * $conductance)}]
    near [lindex $samples 1] [expr {$full * (1 - exp(-37.7 / 2.9))}] 1e-12
} -result 1

# A tau of 20 ns leaves exp(-(58 - 20 - 0.3) / 20) of a full-scale step at the sample.
test model-2.2 {settling: the sample 58 ns after the code follows the first-order step} -body {
    set samples [run_model [with [nominal] tau_ns 20] [::idac::reset_ranks 18 15] {0 0 255}]
    near [lindex $samples 2] [expr {63.75e-6 * (1 - exp(-37.7 / 20))}] 1e-12
} -result 1

# A sample 42.5 ns after the code is 22.5 ns after the falling edge, 22.2 ns into the step.
test model-2.4 {the sample instant follows +sample_ns} -body {
    set samples [run_model [with [nominal] tau_ns 20] [::idac::reset_ranks 18 15] {0 0 255} +sample_ns=42.5]
    near [lindex $samples 2] [expr {63.75e-6 * (1 - exp(-22.2 / 20))}] 1e-12
} -result 1

# The trace starts at the falling edge: flat through the 0.3 ns delay, then the step up, and
# the step down from full scale on the next code.
test model-2.5 {the trace follows each code's first-order step from its falling edge} -body {
    set traceFile [file join [temporaryDirectory] model.trace]
    file delete $traceFile
    run_model [nominal] [::idac::reset_ranks 18 15] {0 255 0} +trace=$traceFile
    set full [expr {63.75e-6 * 2500}]
    set channel [open $traceFile]
    set checks {}
    while {[gets $channel line] >= 0} {
        lassign $line index time level
        if {$index == 1 && $time in {0.200 3.200 20.000}} {
            set expected [expr {$time < 0.3 ? 0 : $full * (1 - exp(-($time - 0.3) / 2.9))}]
            lappend checks [near $level $expected 1e-9]
        }
        if {$index == 2 && $time == 10.300} {
            set start [expr {$full * (1 - exp(-39.7 / 2.9))}]
            lappend checks [near $level [expr {$start * exp(-10.0 / 2.9)}] 1e-9]
        }
    }
    close $channel
    set checks
} -cleanup {
    file delete $traceFile
} -result {1 1 1 1}

test model-2.3 {test mode is not reached by a normal load: TEST carries the none reading} -body {
    set samples [run_model [with [nominal] i_none 1e-9] [::idac::reset_ranks 18 15] {0}]
    near [lindex $samples 0] 0 1e-12
} -result 1

# bad parameter files
test model-3.1 {a missing parameter is an error that names it} -body {
    run_model [dict remove [nominal] g_b2] [::idac::reset_ranks 18 15] {0}
} -returnCodes error -match glob -result {*gives no g_b2*}

test model-3.2 {an unknown parameter is an error that names its line} -body {
    set text {}
    foreach {name value} [nominal] { append text "$name $value\n" }
    append text "i_u18 4e-6\n"
    run_model [list $text] [::idac::reset_ranks 18 15] {0}
} -returnCodes error -match glob -result {*model.params:51: unknown parameter i_u18*}

test model-3.3 {a value that is not a number is an error} -body {
    set text {}
    foreach {name value} [with [nominal] tau_ns fast] { append text "$name $value\n" }
    run_model [list $text] [::idac::reset_ranks 18 15] {0}
} -returnCodes error -match glob -result {*expected a name and a number*}

test model-3.4 {a parameter given twice is an error} -body {
    set text {}
    foreach {name value} [nominal] { append text "$name $value\n" }
    append text "tau_ns 3\n"
    run_model [list $text] [::idac::reset_ranks 18 15] {0}
} -returnCodes error -match glob -result {*tau_ns given twice*}

test model-3.5 {no parameter file at all is an error} -body {
    exec vvp -n $::model +stream=x +codes=y +samples=z
} -returnCodes error -match glob -result {*no parameter file*}

cleanupTests
