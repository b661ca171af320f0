source [file join [file dirname [file normalize [info script]]] common.tcl]

# Reference search, written apart from the product: every subset of six
# of eight units, each ordered by the alternating rule on its errors.
namespace eval reference {}

proc reference::larger_first {a b} {
    lassign $a errorA unitA
    lassign $b errorB unitB
    if {$errorA > $errorB} {
        return -1
    }
    if {$errorA < $errorB} {
        return 1
    }
    return [expr {$unitA - $unitB}]
}

proc reference::order {currents subset} {
    set total 0.0
    foreach unit $subset {
        set total [expr {$total + [lindex $currents $unit]}]
    }
    set mean [expr {$total / [llength $subset]}]
    set errors {}
    foreach unit $subset {
        lappend errors [list [expr {[lindex $currents $unit] - $mean}] $unit]
    }
    set sorted [lsort -command reference::larger_first $errors]
    set order {}
    set front 0
    set back [expr {[llength $sorted] - 1}]
    while {$front <= $back} {
        lappend order [lindex $sorted $front 1]
        if {$front < $back} {
            lappend order [lindex $sorted $back 1]
        }
        incr front
        incr back -1
    }
    return $order
}

proc reference::inl {currents order bitCurrents} {
    set bits [llength $bitCurrents]
    set codes [expr {(1 << $bits) * ([llength $order] + 1)}]
    set curve {}
    for {set code 0} {$code < $codes} {incr code} {
        set current 0.0
        for {set rank 0} {$rank < ($code >> $bits)} {incr rank} {
            set current [expr {$current + [lindex $currents [lindex $order $rank]]}]
        }
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$code & (1 << $bit)} {
                set current [expr {$current + [lindex $bitCurrents $bit]}]
            }
        }
        lappend curve $current
    }
    set start [lindex $curve 0]
    set lsb [expr {([lindex $curve end] - $start) / ($codes - 1)}]
    set peak 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set error [expr {abs(([lindex $curve $code] - $start) / $lsb - $code)}]
        if {$error > $peak} {
            set peak $error
        }
    }
    return $peak
}

# Returns the best subset, its ranks and INL, and the margins that show
# the case has no near-tie: the INL gap to the next subset and the
# smallest current gap between two units, relative.
proc reference::search {measurement} {
    set currents [dict get $measurement units]
    set bitCurrents [dict get $measurement bits]
    set scores {}
    for {set first 0} {$first < 8} {incr first} {
        for {set second [expr {$first + 1}]} {$second < 8} {incr second} {
            set subset {}
            for {set unit 0} {$unit < 8} {incr unit} {
                if {$unit != $first && $unit != $second} {
                    lappend subset $unit
                }
            }
            set order [order $currents $subset]
            lappend scores [list [inl $currents $order $bitCurrents] $subset $order]
        }
    }
    set scores [lsort -real -index 0 $scores]
    lassign [lindex $scores 0] inl subset order

    # three-bit ranks for six units
    set ranks [lrepeat 8 7]
    set rank 0
    foreach unit $order {
        lset ranks $unit $rank
        incr rank
    }

    set sorted [lsort -real $currents]
    set gap Inf
    for {set index 1} {$index < 8} {incr index} {
        set gap [expr {min($gap, ([lindex $sorted $index] - [lindex $sorted $index-1])
            / [lindex $sorted $index])}]
    }
    return [dict create subsets [llength $scores] subset $subset ranks $ranks \
        inl $inl inl_gap [expr {[lindex $scores 1 0] - $inl}] current_gap $gap]
}

proc compare_with_reference {name bits} {
    set measurement [::idac::read_measurement [case $name] 8 $bits]
    set expected [reference::search $measurement]
    set result [::idac::select $measurement 6]
    if {[dict get $expected inl_gap] < 1e-3 || [dict get $expected current_gap] < 1e-3} {
        return "near tie in $name: $expected"
    }
    list [dict get $expected subsets] [dict get $result subsets] \
        [expr {[dict get $result subset] eq [dict get $expected subset]}] \
        [expr {[dict get $result ranks] eq [dict get $expected ranks]}] \
        [near [dict get $result inl] [dict get $expected inl]]
}

# six of eight against the reference
test selection-1.1 {six of eight, two bits, case a} -body {
    compare_with_reference six_of_eight_a.meas 2
} -result {28 28 1 1 1}

test selection-1.2 {six of eight, two bits, case b} -body {
    compare_with_reference six_of_eight_b.meas 2
} -result {28 28 1 1 1}

test selection-1.3 {six of eight, three bits} -body {
    compare_with_reference six_of_eight_c.meas 3
} -result {28 28 1 1 1}

test selection-1.4 {six of eight, four bits} -body {
    compare_with_reference six_of_eight_d.meas 4
} -result {28 28 1 1 1}

test selection-1.5 {reference ranks of case a} -body {
    dict get [::idac::select [::idac::read_measurement [case six_of_eight_a.meas] 8 2] 6] ranks
} -result {0 4 5 1 3 7 2 7}

# both input orders
proc compare_mirrored {name units bits count} {
    set path [case $name]
    set mirror [mirror_case $path $units mirrored.meas]
    set result [::idac::select [::idac::read_measurement $path $units $bits] $count]
    set flipped [::idac::select [::idac::read_measurement $mirror $units $bits] $count]
    removeFile mirrored.meas
    set last [expr {$units - 1}]
    list [expr {[dict get $flipped subset]
            eq [lsort -integer [lmap unit [dict get $result subset] {expr {$last - $unit}}]]}] \
        [expr {[dict get $flipped order]
            eq [lmap unit [dict get $result order] {expr {$last - $unit}}]}] \
        [expr {[dict get $flipped ranks] eq [lreverse [dict get $result ranks]]}] \
        [expr {[dict get $flipped inl] == [dict get $result inl]}] \
        [expr {[dict get $flipped dnl] == [dict get $result dnl]}]
}

test selection-2.1 {mirrored six of eight, case a} -body {
    compare_mirrored six_of_eight_a.meas 8 2 6
} -result {1 1 1 1 1}

test selection-2.2 {mirrored six of eight, case d} -body {
    compare_mirrored six_of_eight_d.meas 8 4 6
} -result {1 1 1 1 1}

test selection-2.3 {mirrored fifteen of eighteen} -body {
    compare_mirrored part_typical.meas 18 4 15
} -result {1 1 1 1 1}

test selection-2.4 {mirrored fifteen of eighteen with outliers} -body {
    compare_mirrored part_outliers.meas 18 4 15
} -result {1 1 1 1 1}

# alternating rule
test order-1.1 {largest, smallest, second largest, ...} -body {
    ::idac::alternating_order {1.3 0.7 1.1 0.9 1.0 1.2} {0 1 2 3 4 5}
} -result {0 1 5 3 2 4}

test order-1.2 {same currents in reverse order} -body {
    ::idac::alternating_order {1.2 1.0 0.9 1.1 0.7 1.3} {0 1 2 3 4 5}
} -result {5 4 0 2 3 1}

test order-1.3 {subset only} -body {
    ::idac::alternating_order {1.3 0.7 1.1 0.9 1.0 1.2} {1 2 4 5}
} -result {5 1 2 4}

test order-1.4 {equal currents go to the lower unit first} -body {
    ::idac::alternating_order {1 2 2 3 1} {0 1 2 3 4}
} -result {3 0 1 4 2}

# ties
test selection-3.1 {of two equal units the lower one is kept} -setup {
    # Units 1 and 6 are equal and high, unit 3 is higher still, so one of
    # units 1 and 6 is dropped with unit 3 at exactly the same INL.
    set path [makeFile [join {
        "u0 1.0010e-06" "u1 1.0500e-06" "u2 0.9990e-06" "u3 1.0800e-06"
        "u4 1.0020e-06" "u5 0.9970e-06" "u6 1.0500e-06" "u7 1.0005e-06"
        "b0 2.5000e-07" "b1 5.0000e-07" "none 0"} \n] tied.meas]
} -body {
    set measurement [::idac::read_measurement $path 8 2]
    set result [::idac::select $measurement 6]
    set expected [reference::search $measurement]
    list [dict get $result subset] [dict get $result ranks] \
        [near [dict get $result inl] [dict get $expected inl]]
} -cleanup {
    removeFile tied.meas
} -result {{0 1 2 4 5 7} {4 0 3 7 2 1 7 5} 1}

test selection-3.2 {equal currents within the chosen subset} -setup {
    set path [makeFile [join {
        "u0 1.0010e-06" "u1 1.0040e-06" "u2 0.9990e-06" "u3 1.0800e-06"
        "u4 1.0020e-06" "u5 0.9990e-06" "u6 1.0500e-06" "u7 1.0040e-06"
        "b0 2.5000e-07" "b1 5.0000e-07" "none 0"} \n] tied.meas]
} -body {
    set measurement [::idac::read_measurement $path 8 2]
    set result [::idac::select $measurement 6]
    list [expr {[dict get $result order]
            eq [::idac::alternating_order [dict get $measurement units] [dict get $result subset]]}] \
        [near [dict get $result inl] [dict get [reference::search $measurement] inl]]
} -cleanup {
    removeFile tied.meas
} -result {1 1}

# full-size parts
test selection-4.1 {outlying units are parked} -body {
    set measurement [::idac::read_measurement [case part_outliers.meas]]
    set result [::idac::select $measurement]
    set reset [::idac::linearity [::idac::transfer [dict get $measurement units] \
        [::idac::reset_ranks 18 15] [dict get $measurement bits]]]
    list [dict get $result subsets] [lsearch -all [dict get $result ranks] 15] \
        [expr {[dict get $result inl] < 0.5 * [dict get $reset inl]}]
} -result {816 {2 14 15} 1}

test selection-4.2 {ranks hold 0 to 14 once each} -body {
    set result [::idac::select [::idac::read_measurement [case part_typical.meas]]]
    lsort -integer [dict get $result ranks]
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15 15}

test selection-4.3 {predicted INL and DNL match the transfer} -body {
    set measurement [::idac::read_measurement [case part_typical.meas]]
    set result [::idac::select $measurement]
    set check [::idac::linearity [::idac::transfer [dict get $measurement units] \
        [dict get $result ranks] [dict get $measurement bits]]]
    list [llength [dict get $result transfer]] \
        [near [dict get $result inl] [dict get $check inl]] \
        [near [dict get $result dnl] [dict get $check dnl]]
} -result {256 1 1}

test selection-4.4 {search score agrees with the full INL on random orders} -body {
    set measurement [::idac::read_measurement [case part_typical.meas]]
    set units [dict get $measurement units]
    set binary [::idac::binary_levels [dict get $measurement bits]]
    expr {srand(5)}
    set worst 0.0
    for {set trial 0} {$trial < 50} {incr trial} {
        set shuffled [lsort -real -index 1 [lmap unit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {
            list $unit [expr {rand()}]
        }]]
        set order [lmap pair [lrange $shuffled 0 14] {lindex $pair 0}]
        set fast [::idac::peak_inl [lmap unit $order {lindex $units $unit}] $binary 255]
        set full [::idac::linearity [::idac::transfer $units \
            [::idac::ranks_of $order 18 15] [dict get $measurement bits]]]
        set worst [expr {max($worst, abs($fast - [dict get $full inl]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test selection-3.3 {subset order for equal scores} -body {
    list [::idac::lexically_lower {0 1 2 4} {0 1 3 4}] \
        [::idac::lexically_lower {0 1 3 4} {0 1 2 4}] \
        [::idac::lexically_lower {0 1 2 4} {0 1 2 4}]
} -result {1 0 0}

test selection-6.1 {switched branches at a code, reset order} -body {
    set ranks [::idac::reset_ranks 18 15]
    lmap branch {0 2 3 14 15 17 18 19 20 21} {::idac::switched $ranks 0x35 $branch}
} -result {1 1 0 0 0 0 1 0 1 0}

test selection-6.2 {switched branches at a code, selected order} -body {
    set ranks {0 4 15 5 13 8 12 2 11 1 3 9 10 14 15 15 6 7}
    list [lmap unit {0 9 7 10 1 2 14 15} {::idac::switched $ranks 64 $unit}] \
        [::idac::switched $ranks 255 2] [::idac::switched $ranks 255 13]
} -result {{1 1 1 1 0 0 0 0} 0 1}

test selection-5.1 {more units used than drawn} -body {
    ::idac::select [::idac::read_measurement [case six_of_eight_a.meas] 8 2] 9
} -returnCodes error -result {cannot use 9 of 8 units}

cleanupTests
