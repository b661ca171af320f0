source [file join [file dirname [file normalize [info script]]] common.tcl]

# ideal ramp with offset and gain
proc ramp {codes lsb offset {deviations {}}} {
    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend currents [expr {$offset + $code * $lsb}]
    }
    foreach {code deviation} $deviations {
        lset currents $code [expr {[lindex $currents $code] + $deviation * $lsb}]
    }
    return $currents
}

# ramp from DNL values that sum to zero
proc steps {codes lsb offset dnl} {
    set current $offset
    set currents [list $current]
    for {set code 1} {$code < $codes} {incr code} {
        set step 1.0
        if {[dict exists $dnl $code]} {
            set step [expr {1.0 + [dict get $dnl $code]}]
        }
        lappend currents [set current [expr {$current + $step * $lsb}]]
    }
    return $currents
}

# known answers
test linearity-1.1 {ideal ramp has no INL or DNL} -body {
    set result [::idac::linearity [ramp 256 240e-9 2e-9]]
    list [near [dict get $result inl] 0] [near [dict get $result dnl] 0] \
        [near [dict get $result lsb] 240e-9 1e-18]
} -result {1 1 1}

test linearity-1.2 {one code bumped by half an LSB} -body {
    set result [::idac::linearity [ramp 256 240e-9 2e-9 {100 0.5}]]
    set inl [dict get $result inl_list]
    set dnl [dict get $result dnl_list]
    list [near [dict get $result inl] 0.5] [dict get $result inl_code] \
        [near [lindex $inl 100] 0.5] [near [lindex $inl 99] 0] \
        [near [lindex $inl 101] 0] \
        [llength $dnl] [near [lindex $dnl 99] 0.5] [near [lindex $dnl 100] -0.5] \
        [near [lindex $dnl 98] 0] [near [lindex $dnl 101] 0] \
        [near [dict get $result dnl] 0.5] \
        [expr {[dict get $result dnl_code] in {100 101}}]
} -result {1 100 1 1 1 255 1 1 1 1 1 1}

test linearity-1.3 {one code pulled down by half an LSB} -body {
    set result [::idac::linearity [ramp 256 250e-9 0 {37 -0.5}]]
    list [near [lindex [dict get $result inl_list] 37] -0.5] \
        [near [lindex [dict get $result dnl_list] 36] -0.5] \
        [near [lindex [dict get $result dnl_list] 37] 0.5]
} -result {1 1 1}

test linearity-1.4 {endpoints set the line, not the nominal LSB} -body {
    # A bow of 0.75 LSB at mid-scale on a transfer with 3% gain error.
    set currents {}
    for {set code 0} {$code < 256} {incr code} {
        lappend currents [expr {1e-9 + 1.03 * 250e-9
            * ($code + 0.75 * 4.0 * $code * (255 - $code) / (255.0 * 255.0))}]
    }
    set result [::idac::linearity $currents]
    list [near [dict get $result inl] [expr {0.75 * 4.0 * 127 * 128 / (255.0 * 255.0)}] 1e-9] \
        [expr {[dict get $result inl_code] in {127 128}}]
} -result {1 1}

# unequal peaks in both orders
test linearity-2.1 {larger INL excursion late, negative} -body {
    set result [::idac::linearity [ramp 256 250e-9 0 {20 0.3 200 -0.4}]]
    list [near [dict get $result inl] 0.4] [dict get $result inl_code]
} -result {1 200}

test linearity-2.2 {larger INL excursion early, negative} -body {
    set result [::idac::linearity [ramp 256 250e-9 0 {20 -0.4 200 0.3}]]
    list [near [dict get $result inl] 0.4] [dict get $result inl_code]
} -result {1 20}

test linearity-2.3 {larger INL excursion early, positive} -body {
    set result [::idac::linearity [ramp 256 250e-9 0 {20 0.4 200 -0.3}]]
    list [near [dict get $result inl] 0.4] [dict get $result inl_code]
} -result {1 20}

test linearity-2.4 {larger DNL step late, negative} -body {
    set result [::idac::linearity [steps 256 250e-9 0 {50 0.3 150 -0.45 151 0.15}]]
    list [near [dict get $result dnl] 0.45] [dict get $result dnl_code]
} -result {1 150}

test linearity-2.5 {larger DNL step early, negative} -body {
    set result [::idac::linearity [steps 256 250e-9 0 {50 -0.45 51 0.15 150 0.3}]]
    list [near [dict get $result dnl] 0.45] [dict get $result dnl_code]
} -result {1 50}

test linearity-2.6 {larger DNL step early, positive} -body {
    set result [::idac::linearity [steps 256 250e-9 0 {50 0.45 150 -0.3 151 -0.15}]]
    list [near [dict get $result dnl] 0.45] [dict get $result dnl_code]
} -result {1 50}

# bad transfers
test linearity-3.1 {fewer than three codes} -body {
    ::idac::linearity {0 1e-6}
} -returnCodes error -result {linearity needs at least 3 codes, got 2}

test linearity-3.2 {non-numeric current} -body {
    ::idac::linearity {0 1e-6 x 3e-6}
} -returnCodes error -match glob -result {current of code 2: expected a finite number*}

test linearity-3.3 {flat transfer} -body {
    ::idac::linearity {1e-6 2e-6 1e-6}
} -returnCodes error -match glob -result {transfer span is not positive*}

test linearity-3.4 {falling transfer} -body {
    ::idac::linearity {3e-6 2e-6 1e-6}
} -returnCodes error -match glob -result {transfer span is not positive*}

# transfer curve
test transfer-1.1 {codes from ranks and bits} -body {
    # Six of eight units, two bits: unit 5 has rank 0, unit 2 rank 1.
    set units {1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07}
    set ranks {7 3 1 7 2 0 4 5}
    set currents [::idac::transfer $units $ranks {0.25 0.5} 6]
    list [llength $currents] [lindex $currents 0] [lindex $currents 3] \
        [near [lindex $currents 4] 1.05] [near [lindex $currents 6] 1.55] \
        [near [lindex $currents 9] 2.32] \
        [near [lindex $currents 27] [expr {1.05 + 1.02 + 1.04 + 1.01 + 1.06 + 1.07 + 0.75}]]
} -result {28 0.0 0.75 1 1 1 1}

test transfer-1.2 {full-size transfer} -body {
    set units [lrepeat 18 4e-6]
    set currents [::idac::transfer $units [::idac::reset_ranks 18 15] {0.25e-6 0.5e-6 1e-6 2e-6}]
    list [llength $currents] [near [lindex $currents 255] 63.75e-6 1e-15] \
        [near [lindex $currents 16] 4e-6 1e-15] [near [lindex $currents 15] 3.75e-6 1e-15]
} -result {256 1 1 1}

test transfer-1.3 {rank held twice} -body {
    ::idac::transfer {1 1 1 1} {0 1 1 3} {0.5} 3
} -returnCodes error -result {rank 1 is held by units 1 and 2}

test transfer-1.4 {rank not held} -body {
    ::idac::transfer {1 1 1 1} {0 1 3 3} {0.5} 3
} -returnCodes error -result {no unit holds rank 2}

test transfer-1.5 {rank list of the wrong length} -body {
    ::idac::transfer {1 1 1 1} {0 1 2} {0.5} 3
} -returnCodes error -result {expected 4 ranks, got 3}

# superposition of a thermometer and a binary sweep
test linearity-4.1 {superposition: thermometer part plus binary part less code 0} -body {
    ::idac::superpose {10 14} {10 11 12 13}
} -result {10 11 12 13 14 15 16 17}

test linearity-4.2 {superposition with an empty sweep is an error} -body {
    ::idac::superpose {} {1 2}
} -returnCodes error -result {superposition needs both sweeps}

test linearity-4.3 {superposition with a word for code 0 is an error} -body {
    ::idac::superpose {x 4} {0 1}
} -returnCodes error -match glob -result {*code 0*}

test linearity-4.4 {Gray order and back} -body {
    list [::idac::gray_codes 4] [::idac::from_gray {a b c d}]
} -result {{0 1 3 2} {a b d c}}

cleanupTests
