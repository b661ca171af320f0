source [file join [file dirname [file normalize [info script]]] common.tcl]

proc crafted {units bits {none 0.0}} {
    dict create units $units bits $bits none $none
}

proc bin_of {measurement {count 15}} {
    set part [::idac::bin $measurement $count]
    list [dict get $part bin] [dict get $part exit]
}

# windows
test windows-1.1 {windows of a 4 uA part} -body {
    set window [::idac::windows 18 4 4e-6]
    list [near [dict get $window unit_low] 3.8803e-6 1e-10] \
        [near [dict get $window unit_high] 4.1197e-6 1e-10] \
        [near [dict get $window level_low] 3.8600e-6 1e-10] \
        [near [dict get $window level_high] 4.1400e-6 1e-10] \
        [near_lists [dict get $window bit_low] {2.1698e-7 4.6350e-7 9.5556e-7 1.93752e-6} 1e-11] \
        [near_lists [dict get $window bit_high] {2.8302e-7 5.3650e-7 1.04444e-6 2.06248e-6} 1e-11] \
        [near [dict get $window none_high] 51e-9 1e-12] \
        [near [dict get $window none_low] -25e-9 1e-12]
} -result {1 1 1 1 1 1 1 1}

test windows-1.2 {unit and bit windows follow the unit median} -body {
    set window [::idac::windows 18 4 3.9e-6]
    list [near [dict get $window unit_high] [expr {4.1197e-6 * 3.9 / 4.0}] 1e-10] \
        [near [lindex [dict get $window bit_high] 3] [expr {2.06248e-6 * 3.9 / 4.0}] 1e-11] \
        [near [dict get $window level_high] 4.1400e-6 1e-10]
} -result {1 1 1}

test windows-1.3 {bit weights of a three-bit section} -body {
    set window [::idac::windows 8 3 4e-6]
    expr {[lindex [dict get $window bit_low] 0] < 0.5e-6
        && [lindex [dict get $window bit_high] 0] > 0.5e-6
        && [lindex [dict get $window bit_high] 2] < 2.1e-6}
} -result 1

test median-1.1 {odd and even counts, either order} -body {
    list [::idac::median {3 1 2}] [::idac::median {1 2 3}] \
        [::idac::median {4 1 3 2}] [::idac::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

test bin-exit-1.1 {exit code of each bin} -body {
    lmap name {pass none level bits units monotonic inl dnl} {::idac::bin_exit $name}
} -result {0 2 3 4 5 6 7 8}

test bin-exit-1.2 {unknown bin} -body {
    ::idac::bin_exit retest
} -returnCodes error -result {unknown bin "retest"}

# bins on crafted parts
set equal [lrepeat 18 4e-6]
set ideal {2.5e-7 5e-7 1e-6 2e-6}

test bin-1.1 {ideal part passes with the reset order} -body {
    set part [::idac::bin [crafted $equal $ideal]]
    list [dict get $part bin] [dict get $part exit] \
        [expr {[dict get $part selection ranks] eq [::idac::reset_ranks 18 15]}] \
        [dict get $part parked]
} -result {pass 0 1 {}}

test bin-1.2 {none reading above its window} -body {
    list [bin_of [crafted $equal $ideal 52e-9]] [bin_of [crafted $equal $ideal 50e-9]]
} -result {{none 2} {pass 0}}

test bin-1.3 {unit level low and high} -body {
    set low [lmap current $equal {expr {$current * 0.96}}]
    set high [lmap current $equal {expr {$current * 1.04}}]
    set lowBits [lmap current $ideal {expr {$current * 0.96}}]
    set highBits [lmap current $ideal {expr {$current * 1.04}}]
    list [bin_of [crafted $low $lowBits]] [bin_of [crafted $high $highBits]]
} -result {{level 3} {level 3}}

test bin-1.4 {each bit low and high} -body {
    set bins {}
    foreach bit {0 1 2 3} factor {0.86 0.92 0.955 0.968} {
        foreach scale [list $factor [expr {2.0 - $factor}]] {
            set bits $ideal
            lset bits $bit [expr {[lindex $bits $bit] * $scale}]
            lappend bins [lindex [bin_of [crafted $equal $bits]] 0]
        }
    }
    set bins
} -result {bits bits bits bits bits bits bits bits}

test bin-1.5 {bits just inside their windows pass the window check} -body {
    set bits {2.82e-7 4.64e-7 1.044e-6 1.938e-6}
    lindex [bin_of [crafted $equal $bits]] 0
} -result inl

test bin-1.6 {dead and shorted units are parked} -body {
    set units $equal
    lset units 4 0.0
    lset units 11 40e-6
    set part [::idac::bin [crafted $units $ideal]]
    list [dict get $part bin] [dict get $part parked] \
        [lindex [dict get $part selection ranks] 4] [lindex [dict get $part selection ranks] 11]
} -result {pass {4 11} 15 15}

test bin-1.7 {fifteen good units pass, fourteen do not} -body {
    set three $equal
    foreach unit {2 9 17} {
        lset three $unit 3.8e-6
    }
    set four $three
    lset four 0 4.2e-6
    list [bin_of [crafted $three $ideal]] [bin_of [crafted $four $ideal]]
} -result {{pass 0} {units 5}}

test bin-1.8 {unit window edges, either side} -body {
    set results {}
    foreach current {3.875e-6 3.885e-6 4.115e-6 4.125e-6} {
        set units $equal
        lset units 6 $current
        lappend results [dict get [::idac::bin [crafted $units $ideal]] parked]
    }
    set results
} -result {6 {} {} 6}

test bin-1.9 {non-monotonic prediction} -body {
    set units [concat [lrepeat 14 4e-6] [lrepeat 4 3.89e-6]]
    set part [::idac::bin [crafted $units {2.8e-7 5.325e-7 1.04e-6 2.06e-6}]]
    list [dict get $part bin] [dict get $part exit] \
        [string match {predicted current changes by -22.5 nA from code 31 to code 32} \
            [dict get $part message]]
} -result {monotonic 6 1}

test bin-1.10 {a step of zero is not monotonic} -body {
    set units [concat [lrepeat 14 4e-6] [lrepeat 4 3.9e-6]]
    set part [::idac::bin [crafted $units {2.8e-7 5.3e-7 1.04e-6 2.05e-6}]]
    list [dict get $part bin] [string match {*by +0.0 nA*} [dict get $part message]]
} -result {monotonic 1}

test bin-1.11 {INL above its limit} -body {
    set part [::idac::bin [crafted $equal {2.8e-7 5.325e-7 1.04e-6 2.06e-6}]]
    list [dict get $part bin] [dict get $part exit] [string match {predicted INL 0.6102 LSB at code 15 is above 0.37 LSB*} [dict get $part message]]
} -result {inl 7 1}

test bin-1.12 {DNL above its limit, INL within} -body {
    set part [::idac::bin [crafted $equal {2.6e-7 5.1e-7 1.03e-6 1.96e-6}]]
    list [dict get $part bin] [dict get $part exit] \
        [expr {[dict get $part selection inl] < 0.37}] \
        [string match {predicted DNL 0.3601 LSB at code * is above 0.32 LSB*} [dict get $part message]]
} -result {dnl 8 1 1}

test bin-1.13 {limits: the specification less the guard bands} -body {
    list [expr {$::idac::linearity_limit - $::idac::inl_guard}] \
        [expr {$::idac::linearity_limit - $::idac::dnl_guard}]
} -result {0.37 0.32}

test bin-1.14 {the none check comes first} -body {
    lindex [bin_of [crafted [lrepeat 18 0.0] {0.0 0.0 0.0 0.0} 2e-6]] 0
} -result none

test bin-1.15 {a part of dead branches bins on its level, not in the search} -body {
    bin_of [crafted [lrepeat 18 0.0] {0.0 0.0 0.0 0.0}]
} -result {level 3}

test bin-1.16 {binned parts in both file orders} -body {
    list [bin_of [::idac::read_measurement [case bin_units_14.meas]]] \
        [bin_of [::idac::read_measurement [mirror_case [case bin_units_14.meas] 18 mirrored_14.meas]]] \
        [bin_of [::idac::read_measurement [case bin_monotonic.meas]]] \
        [bin_of [::idac::read_measurement [mirror_case [case bin_monotonic.meas] 18 mirrored_monotonic.meas]]]
} -cleanup {
    removeFile mirrored_14.meas
    removeFile mirrored_monotonic.meas
} -result {{units 5} {units 5} {monotonic 6} {monotonic 6}}

test bin-1.17 {parked units mirror with the file} -body {
    set first [::idac::bin [::idac::read_measurement [case bin_pass_dead_unit.meas]]]
    set second [::idac::bin [::idac::read_measurement [mirror_case [case bin_pass_dead_unit.meas] 18 mirrored_dead.meas]]]
    list [dict get $first parked] [dict get $second parked] \
        [near [dict get $first selection inl] [dict get $second selection inl] 1e-12]
} -cleanup {
    removeFile mirrored_dead.meas
} -result {5 12 1}

# selection among good units
test exclude-1.1 {excluded units are never used} -body {
    set measurement [::idac::read_measurement [case part_typical.meas]]
    set result [::idac::select $measurement 15 {0 1 2}]
    list [dict get $result subset] [lrange [dict get $result ranks] 0 2] [dict get $result subsets]
} -result {{3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {15 15 15} 1}

test exclude-1.2 {no exclusion gives the earlier pick} -body {
    set measurement [::idac::read_measurement [case part_outliers.meas]]
    set plain [::idac::select $measurement]
    set excluded [::idac::select $measurement 15 {14}]
    list [expr {[dict get $plain ranks] eq [dict get $excluded ranks]}] \
        [dict get $plain subsets] [dict get $excluded subsets]
} -result {1 816 136}

test exclude-1.3 {exclusion matches a search over the remaining units} -body {
    set measurement [::idac::read_measurement [case six_of_eight_d.meas] 8 4]
    set units [dict get $measurement units]
    set result [::idac::select $measurement 6 {3}]
    set reduced [dict replace $measurement units [lreplace $units 3 3]]
    set reference [::idac::select $reduced 6]
    set mapped [lmap unit [dict get $reference subset] {expr {$unit < 3 ? $unit : $unit + 1}}]
    list [expr {[dict get $result subset] eq $mapped}] \
        [near [dict get $result inl] [dict get $reference inl] 1e-12]
} -result {1 1}

test exclude-1.4 {too few units left} -body {
    ::idac::select [::idac::read_measurement [case part_typical.meas]] 15 {0 1 2 3}
} -returnCodes error -result {cannot use 15 of 14 units}

test exclude-1.5 {excluded unit out of range} -body {
    ::idac::select [::idac::read_measurement [case part_typical.meas]] 15 {18}
} -returnCodes error -result {excluded unit "18" is not one of the 18 units}

test exclude-1.6 {units of zero current fail with a message, not an internal error} -body {
    ::idac::select [crafted [lrepeat 18 0.0] {0.0 0.0 0.0 0.0}]
} -returnCodes error -result {no subset gives a positive span}

# guard band study
test guard-band-1.1 {study runs on a few parts} -body {
    set output [exec [info nameofexecutable] [file join $topDirectory tester guard_band.tcl] 20]
    list [regexp -line {^\| INL \| [-+]0\.[0-9]{4} \| 0\.[0-9]{4} \|} $output] \
        [regexp -line {^\| DNL \| [-+]0\.[0-9]{4} \| 0\.[0-9]{4} \|} $output]
} -result {1 1}

test guard-band-1.2 {study at the recorded sigmas} -body {
    set output [exec [info nameofexecutable] [file join $topDirectory tester guard_band.tcl] 10 record]
    string match {*at the record sigmas*} $output
} -result 1

test guard-band-1.4 {study rejects unknown sigmas} -body {
    exec [info nameofexecutable] [file join $topDirectory tester guard_band.tcl] 10 measured
} -returnCodes error -match glob -result {*sigmas are budget or record*}

test guard-band-1.3 {study rejects a bad part count} -body {
    exec [info nameofexecutable] [file join $topDirectory tester guard_band.tcl] many
} -returnCodes error -match glob -result {*part count must be an integer*}

cleanupTests
