# Unit selection, pass and fail bins, rank stream and linearity for keiselect-idac
#
# The selection needs every TEST reading, the none reading included, good to
# 5 nA rms (::idac::reading_rms). On 200 synthetic parts the median INL after
# selection was 0.160 LSB with exact readings, 0.171 at 5 nA rms and 0.206 at
# 10 nA rms.

package require Tcl 8.6
package provide idac::tester 1.0

namespace eval ::idac {
    namespace export read_measurement select alternating_order transfer \
        switched linearity rank_bits unused_rank reset_ranks stream \
        compare_readback reading_errors bin bin_exit windows

    # tester accuracy, amperes rms
    variable reading_rms 5e-9

    # A reading above this is not a TEST current in amperes: the TEST-side
    # NMOS of 1/0.13 um cannot pass it, and a file in uA or mA exceeds it.
    variable reading_ceiling 1e-3

    # rank register of the decoder
    variable register_units 18
    variable register_bits 4
    variable register_used 15
}

# error helpers

proc ::idac::fail {path line message} {
    return -code error -errorcode [list IDAC MEASUREMENT $path $line] \
        "$path:$line: $message"
}

proc ::idac::is_reading {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::idac::require_number {value what} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        return -code error -errorcode {IDAC VALUE} \
            "$what: expected a finite number, got \"$value\""
    }
}

proc ::idac::require_count {value what minimum} {
    if {![string is entier -strict $value] || $value < $minimum} {
        return -code error -errorcode {IDAC VALUE} \
            "$what: expected an integer of at least $minimum, got \"$value\""
    }
}

# measurement file

proc ::idac::read_measurement {path {units 18} {bits 4}} {
    require_count $units "unit count" 1
    require_count $bits "bit count" 0

    if {[file isdirectory $path]} {
        return -code error -errorcode [list IDAC MEASUREMENT $path 0] \
            "$path: is a directory, not a measurement file"
    }
    if {[catch {open $path r} channel options]} {
        set reason $channel
        if {[lindex [dict get $options -errorcode] 0] eq "POSIX"} {
            set reason [lindex [dict get $options -errorcode] 2]
        }
        return -code error -errorcode [list IDAC MEASUREMENT $path 0] \
            "$path: cannot open: $reason"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # An editor's byte-order mark carries no meaning.
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set content [string trim [lindex [split $line #] 0]]
        if {$content eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $content]
        if {[llength $fields] != 2} {
            fail $path $number "expected NAME VALUE, got \"$content\""
        }
        lassign $fields name value

        if {$name eq "none"} {
            set limit 0
        } elseif {[regexp {^([ub])(0|[1-9][0-9]*)$} $name -> kind index]} {
            set limit [expr {$kind eq "u" ? $units : $bits}]
            if {$index >= $limit} {
                fail $path $number "$name is out of range (${kind}0 to\
                    $kind[expr {$limit - 1}])"
            }
        } else {
            fail $path $number "unknown branch \"$name\""
        }
        if {![is_reading $value]} {
            fail $path $number "reading of $name is not a number: \"$value\""
        }
        if {$value > $::idac::reading_ceiling} {
            fail $path $number "reading of $name is $value A, above\
                [format %g [expr {1e3 * $::idac::reading_ceiling}]] mA, which\
                no TEST reading reaches (readings are in amperes)"
        }

        # A reading near zero (none, a dead branch) may read below it by the
        # meter's error.
        set floor [expr {-5.0 * $::idac::reading_rms}]
        if {$value < $floor} {
            if {$name eq "none"} {
                fail $path $number "reading of none is below\
                    [format %g [expr {1e9 * $floor}]] nA, five times the\
                    tester's error: $value"
            }
            fail $path $number "reading of $name is negative, below\
                [format %g [expr {1e9 * $floor}]] nA: $value"
        }
        if {[info exists first($name)]} {
            fail $path $number "second reading of $name\
                (first on line $first($name))"
        }
        set first($name) $number
        set reading($name) [expr {double($value)}]
    }

    if {[array size reading] == 0} {
        return -code error -errorcode [list IDAC MEASUREMENT $path 0] \
            "$path: holds no readings"
    }

    # missing branches
    set names {none}
    for {set index 0} {$index < $units} {incr index} {
        lappend names u$index
    }
    for {set index 0} {$index < $bits} {incr index} {
        lappend names b$index
    }
    foreach name $names {
        if {![info exists reading($name)]} {
            fail $path $number "end of file without a reading of $name"
        }
    }
    set zero 1
    foreach name $names {
        if {$reading($name) != 0} {
            set zero 0
        }
    }
    if {$zero} {
        fail $path $number "every reading is 0 A, so the meter read no\
            current"
    }

    # Each TEST reading carries the leakage of every dumped branch, so the
    # none reading is taken off every branch.
    set none $reading(none)
    set unitCurrents {}
    for {set index 0} {$index < $units} {incr index} {
        lappend unitCurrents [expr {$reading(u$index) - $none}]
    }
    set bitCurrents {}
    for {set index 0} {$index < $bits} {incr index} {
        lappend bitCurrents [expr {$reading(b$index) - $none}]
    }
    return [dict create units $unitCurrents bits $bitCurrents none $none]
}

# reading error

# Gaussian errors from a generator of their own (SplitMix64, then
# Box-Muller), so a seed gives the same errors on any Tcl and leaves rand()
# alone.
proc ::idac::reading_errors {count rms seed} {
    require_count $count "error count" 0
    if {![string is double -strict $rms] || $rms != $rms || $rms < 0
            || $rms == Inf} {
        return -code error -errorcode {IDAC VALUE} \
            "reading error: rms must be a finite number of at least 0,\
            got \"$rms\""
    }
    if {![string is entier -strict $seed] || $seed < 0 || $seed >= 2**64} {
        return -code error -errorcode {IDAC VALUE} \
            "reading error: seed must be an integer from 0 to 2**64-1,\
            got \"$seed\""
    }
    set mask 0xFFFFFFFFFFFFFFFF
    set state $seed
    set errors {}
    while {[llength $errors] < $count} {
        set uniforms {}
        foreach draw {radius angle} {
            set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
            set mixed [expr {(($state ^ ($state >> 30)) * 0xBF58476D1CE4E5B9)
                & $mask}]
            set mixed [expr {(($mixed ^ ($mixed >> 27)) * 0x94D049BB133111EB)
                & $mask}]
            set mixed [expr {$mixed ^ ($mixed >> 31)}]
            # 53 bits, in (0, 1] so that the logarithm is finite
            lappend uniforms [expr {(($mixed >> 11) + 1) * 2.0 ** -53}]
        }
        lassign $uniforms radius angle
        set radius [expr {$rms * sqrt(-2.0 * log($radius))}]
        set angle [expr {2.0 * acos(-1.0) * $angle}]
        lappend errors [expr {$radius * cos($angle)}]
        if {[llength $errors] < $count} {
            lappend errors [expr {$radius * sin($angle)}]
        }
    }
    return $errors
}

# rank coding

proc ::idac::rank_bits {count} {
    set width 1
    while {(1 << $width) - 1 < $count} {
        incr width
    }
    return $width
}

proc ::idac::unused_rank {count} {
    expr {(1 << [rank_bits $count]) - 1}
}

proc ::idac::reset_ranks {units count} {
    set unused [unused_rank $count]
    set ranks {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend ranks [expr {$unit < $count ? $unit : $unused}]
    }
    return $ranks
}

proc ::idac::ranks_of {order units count} {
    set ranks [lrepeat $units [unused_rank $count]]
    set rank 0
    foreach unit $order {
        lset ranks $unit $rank
        incr rank
    }
    return $ranks
}

# alternating sorted-error rule

# The errors against the subset mean sort exactly as the currents do, so the
# currents are sorted directly and no rounding can reorder equal readings.
proc ::idac::sorted_units {currents} {
    set units {}
    set index 0
    foreach current $currents {
        lappend units [list $index $current]
        incr index
    }
    set byIndex [lsort -integer -index 0 $units]
    set descending {}
    foreach pair [lsort -real -decreasing -index 1 $byIndex] {
        lappend descending [lindex $pair 0]
    }
    set ascending {}
    foreach pair [lsort -real -increasing -index 1 $byIndex] {
        lappend ascending [lindex $pair 0]
    }
    return [list $descending $ascending]
}

# Largest and smallest are taken in turn, each tie going to the lower index.
proc ::idac::interleave {descending ascending} {
    set count [llength $descending]
    set order {}
    set top 0
    set bottom 0
    while {[llength $order] < $count} {
        while {[info exists taken([lindex $descending $top])]} {
            incr top
        }
        set unit [lindex $descending $top]
        set taken($unit) 1
        lappend order $unit
        if {[llength $order] == $count} {
            break
        }
        while {[info exists taken([lindex $ascending $bottom])]} {
            incr bottom
        }
        set unit [lindex $ascending $bottom]
        set taken($unit) 1
        lappend order $unit
    }
    return $order
}

proc ::idac::alternating_order {currents subset} {
    lassign [sorted_units $currents] descending ascending
    set member [lrepeat [llength $currents] 0]
    foreach unit $subset {
        lset member $unit 1
    }
    set descending [lmap unit $descending {
        if {![lindex $member $unit]} continue
        set unit
    }]
    set ascending [lmap unit $ascending {
        if {![lindex $member $unit]} continue
        set unit
    }]
    return [interleave $descending $ascending]
}

# transfer curve

proc ::idac::binary_levels {bitCurrents} {
    set levels {0.0}
    foreach current $bitCurrents {
        set levels [concat $levels [lmap level $levels {
            expr {$level + $current}
        }]]
    }
    return $levels
}

proc ::idac::transfer {unitCurrents ranks bitCurrents {count 15}} {
    set units [llength $unitCurrents]
    require_count $count "used unit count" 1
    if {[llength $ranks] != $units} {
        return -code error -errorcode {IDAC VALUE} \
            "expected $units ranks, got [llength $ranks]"
    }
    foreach current [concat $unitCurrents $bitCurrents] {
        require_number $current "branch current"
    }

    # unit of each rank
    set unit 0
    foreach rank $ranks {
        require_count $rank "rank of unit $unit" 0
        if {$rank < $count} {
            if {[info exists owner($rank)]} {
                return -code error -errorcode {IDAC VALUE} \
                    "rank $rank is held by units $owner($rank) and $unit"
            }
            set owner($rank) $unit
        }
        incr unit
    }
    for {set rank 0} {$rank < $count} {incr rank} {
        if {![info exists owner($rank)]} {
            return -code error -errorcode {IDAC VALUE} \
                "no unit holds rank $rank"
        }
    }

    set binary [binary_levels $bitCurrents]
    set sum 0.0
    set currents {}
    for {set rank 0} {$rank <= $count} {incr rank} {
        foreach level $binary {
            lappend currents [expr {$sum + $level}]
        }
        if {$rank < $count} {
            set sum [expr {$sum + [lindex $unitCurrents $owner($rank)]}]
        }
    }
    return $currents
}

# Whether a branch (the units, then the binary bits) is switched to OUT at a code: a unit
# when its rank is below the code's MSBs, a bit when the code holds it.
proc ::idac::switched {ranks code branch {bits 4}} {
    set units [llength $ranks]
    if {$branch < $units} {
        return [expr {[lindex $ranks $branch] < ($code >> $bits)}]
    }
    return [expr {($code >> ($branch - $units)) & 1}]
}

# endpoint-fit INL and DNL

proc ::idac::linearity {currents} {
    set codes [llength $currents]
    if {$codes < 3} {
        return -code error -errorcode {IDAC VALUE} \
            "linearity needs at least 3 codes, got $codes"
    }
    set code 0
    foreach current $currents {
        require_number $current "current of code $code"
        incr code
    }
    set first [lindex $currents 0]
    set span [expr {[lindex $currents end] - $first}]
    if {$span <= 0} {
        return -code error -errorcode {IDAC VALUE} \
            "transfer span is not positive: $span"
    }
    set lsb [expr {$span / ($codes - 1)}]

    set inlList {}
    set dnlList {}
    set inlPeak 0.0
    set dnlPeak 0.0
    set inlCode 0
    set dnlCode 1
    set previous $first
    set code 0
    foreach current $currents {
        set inl [expr {($current - $first) / $lsb - $code}]
        lappend inlList $inl
        if {abs($inl) > $inlPeak} {
            set inlPeak [expr {abs($inl)}]
            set inlCode $code
        }
        if {$code > 0} {
            set dnl [expr {($current - $previous) / $lsb - 1.0}]
            lappend dnlList $dnl
            if {abs($dnl) > $dnlPeak} {
                set dnlPeak [expr {abs($dnl)}]
                set dnlCode $code
            }
        }
        set previous $current
        incr code
    }
    return [dict create inl $inlPeak inl_code $inlCode dnl $dnlPeak \
        dnl_code $dnlCode lsb $lsb inl_list $inlList dnl_list $dnlList]
}

# Superposition of two code sweeps: each code's current is its thermometer part (the bits off)
# plus its binary part (the units off) less code 0.
proc ::idac::superpose {thermometer binary} {
    if {[llength $thermometer] == 0 || [llength $binary] == 0} {
        return -code error -errorcode {IDAC VALUE} "superposition needs both sweeps"
    }
    set zero [lindex $thermometer 0]
    require_number $zero "current of code 0"
    set currents {}
    foreach high $thermometer {
        foreach low $binary { lappend currents [expr {$high + $low - $zero}] }
    }
    return $currents
}

# The binary codes in Gray order, one bit changing a step, and a sweep in that order put back
# in code order.
proc ::idac::gray_codes {count} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} { lappend codes [expr {$index ^ ($index >> 1)}] }
    return $codes
}

proc ::idac::from_gray {values} {
    set result [lrepeat [llength $values] {}]
    foreach code [gray_codes [llength $values]] value $values { lset result $code $value }
    return $result
}

# subset search

# Every code is a unit level plus a binary level, so the peak INL comes from
# the extremes of the two sets of deviations alone.
proc ::idac::peak_inl {rankCurrents binary lastCode} {
    set sum 0.0
    set partial {}
    foreach current $rankCurrents {
        lappend partial [set sum [expr {$sum + $current}]]
    }
    set lsb [expr {($sum + [lindex $binary end]) / $lastCode}]
    if {$lsb <= 0} {
        return Inf
    }
    set step [expr {$lsb * [llength $binary]}]

    # unit levels
    set unitHigh 0.0
    set unitLow 0.0
    set level 0
    foreach value $partial {
        set deviation [expr {$value - [incr level] * $step}]
        if {$deviation > $unitHigh} {
            set unitHigh $deviation
        } elseif {$deviation < $unitLow} {
            set unitLow $deviation
        }
    }

    # binary levels
    set binaryHigh 0.0
    set binaryLow 0.0
    set level 0
    foreach value $binary {
        set deviation [expr {$value - $level * $lsb}]
        incr level
        if {$deviation > $binaryHigh} {
            set binaryHigh $deviation
        } elseif {$deviation < $binaryLow} {
            set binaryLow $deviation
        }
    }
    return [expr {max($unitHigh + $binaryHigh, -$unitLow - $binaryLow) / $lsb}]
}

proc ::idac::lexically_lower {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

# Units in the excluded list are left out of every subset and parked.
proc ::idac::select {measurement {count 15} {excluded {}}} {
    set unitCurrents [dict get $measurement units]
    set bitCurrents [dict get $measurement bits]
    set units [llength $unitCurrents]
    require_count $count "used unit count" 1
    foreach unit $excluded {
        if {![string is entier -strict $unit] || $unit < 0
                || $unit >= $units} {
            return -code error -errorcode {IDAC VALUE} \
                "excluded unit \"$unit\" is not one of the $units units"
        }
    }
    set candidates {}
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$unit ni $excluded} {
            lappend candidates $unit
        }
    }
    if {$count > [llength $candidates]} {
        return -code error -errorcode {IDAC VALUE} \
            "cannot use $count of [llength $candidates] units"
    }
    foreach current [concat $unitCurrents $bitCurrents] {
        require_number $current "branch current"
    }

    set binary [binary_levels $bitCurrents]
    set lastCode [expr {[llength $binary] * ($count + 1) - 1}]
    set descending [lmap place [lindex [sorted_units [lmap unit $candidates {
        lindex $unitCurrents $unit
    }]] 0] {
        lindex $candidates $place
    }]
    set units [llength $candidates]
    set sorted [lmap unit $descending {lindex $unitCurrents $unit}]

    # The search runs over places in the sorted list, where the rule is a
    # fixed interleave of places. Units of equal current can then land on
    # each other's ranks with the same transfer, so the chosen subset is
    # ordered by the rule again at the end.
    set interleave {}
    for {set top 0; set bottom [expr {$count - 1}]} {$top <= $bottom} \
            {incr top; incr bottom -1} {
        lappend interleave $top
        if {$top != $bottom} {
            lappend interleave $bottom
        }
    }

    # every combination of places
    set places {}
    for {set place 0} {$place < $count} {incr place} {
        lappend places $place
    }
    set bestInl Inf
    set best {}
    set evaluated 0
    while 1 {
        set inl [peak_inl [lmap slot $interleave {
            lindex $sorted [lindex $places $slot]
        }] $binary $lastCode]
        incr evaluated
        if {$inl <= $bestInl} {
            set subset [lsort -integer [lmap place $places {
                lindex $descending $place
            }]]
            if {$inl < $bestInl || $best eq ""
                    || [lexically_lower $subset $best]} {
                set bestInl $inl
                set best $subset
            }
        }

        # next combination
        set slot [expr {$count - 1}]
        while {$slot >= 0
                && [lindex $places $slot] == $units - $count + $slot} {
            incr slot -1
        }
        if {$slot < 0} {
            break
        }
        set next [lindex $places $slot]
        set places [lrange $places 0 [expr {$slot - 1}]]
        for {} {$slot < $count} {incr slot} {
            lappend places [incr next]
        }
    }
    if {$bestInl == Inf} {
        return -code error -errorcode {IDAC VALUE} \
            "no subset gives a positive span"
    }

    set order [alternating_order $unitCurrents $best]
    set ranks [ranks_of $order [llength $unitCurrents] $count]
    set currents [transfer $unitCurrents $ranks $bitCurrents $count]
    set result [linearity $currents]
    return [dict create subset $best order $order ranks $ranks \
        rank_bits [rank_bits $count] inl [dict get $result inl] \
        dnl [dict get $result dnl] transfer $currents subsets $evaluated]
}

# rank stream

proc ::idac::stream {ranks {width 4}} {
    require_count $width "rank width" 1
    set limit [expr {1 << $width}]
    set bits {}
    for {set unit [expr {[llength $ranks] - 1}]} {$unit >= 0} {incr unit -1} {
        set rank [lindex $ranks $unit]
        if {![string is entier -strict $rank] || $rank < 0 || $rank >= $limit} {
            return -code error -errorcode {IDAC VALUE} \
                "rank of unit $unit does not fit $width bits: \"$rank\""
        }
        append bits [format %0*b $width $rank]
    }
    return $bits
}

# Bits come back from SDO in the order they were sent. A load that slipped
# still holds a valid order in some parts, so only this comparison catches it.
proc ::idac::compare_readback {sent readback {width 4}} {
    foreach {what bits} [list sent $sent "read-back" $readback] {
        if {![regexp {^[01]*$} $bits]} {
            return -code error -errorcode {IDAC VALUE} \
                "$what stream holds characters other than 0 and 1"
        }
    }
    if {$sent eq $readback} {
        return {}
    }
    set length [string length $sent]
    set units [expr {$length / $width}]
    set position 0
    while {$position < $length
            && [string index $sent $position]
                eq [string index $readback $position]} {
        incr position
    }
    if {$position == $length} {
        return [dict create bit $position unit {} rank_bit {} sent {} \
            read [string index $readback $position]]
    }
    return [dict create bit $position \
        unit [expr {$units - 1 - $position / $width}] \
        rank_bit [expr {$width - 1 - $position % $width}] \
        sent [string index $sent $position] \
        read [string index $readback $position]]
}

# pass and fail bins

namespace eval ::idac {
    # bin name and exit code, in the order of the checks; 1 is an error
    variable bins {pass 0 none 2 level 3 bits 4 units 5 monotonic 6 inl 7 dnl 8}

    # Each window is 6 sigma wide plus the systematic offset. The sigmas are
    # the larger of the tt and slow mismatch records, so they bound the
    # process at 25 C, with the reading error added in quadrature.
    variable window_sigmas 6
    variable unit_nominal 4e-6
    variable unit_sigma 0.00483
    variable binary_sigma 0.00291
    variable binary_offset 0.00141
    variable branch_sigma 0.00798
    variable level_sigma 0.00427
    variable level_offset 0.008

    # about 1 nA for each of the 21 off TEST-side gates at 125 C
    variable none_leakage 21e-9

    # The guard bands are 3 sigma of the predicted peak's error from the
    # reading error, rounded to 0.01 LSB (tester/guard_band.tcl).
    variable linearity_limit 0.5
    variable inl_guard 0.13
    variable dnl_guard 0.18
}

proc ::idac::bin_exit {name} {
    variable bins
    if {![dict exists $bins $name]} {
        return -code error -errorcode {IDAC VALUE} "unknown bin \"$name\""
    }
    dict get $bins $name
}

proc ::idac::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# Windows of one part. The units and bits are taken against the part's unit
# median, which a dead or shorted unit does not move, and the median itself
# against the nominal unit, since the reference and the mirror's process
# spread move every branch together.
proc ::idac::windows {units bits median} {
    variable window_sigmas
    variable unit_nominal
    variable unit_sigma
    variable binary_sigma
    variable binary_offset
    variable branch_sigma
    variable level_sigma
    variable level_offset
    variable none_leakage
    variable reading_rms
    variable register_bits

    # median against the unit mean, about 1.25 sigma over the square root
    set medianSigma [expr {sqrt(acos(-1.0) / 2.0) * $unit_sigma / sqrt($units)}]

    set unit [expr {$window_sigmas * hypot($unit_sigma, $reading_rms / $unit_nominal)}]
    set level [expr {$window_sigmas * hypot($level_sigma, $medianSigma) + $level_offset}]

    # A bit of the split holds 2**b of its 64 branches at 4 bits.
    set low {}
    set high {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set weight [expr {2.0 ** ($bit - $bits)}]
        set branches [expr {2.0 ** ($bit + $register_bits - $bits)}]
        set sigma [expr {sqrt($binary_sigma ** 2 + $branch_sigma ** 2 / $branches
            + ($reading_rms / ($weight * $unit_nominal)) ** 2 + $medianSigma ** 2)}]
        set width [expr {$window_sigmas * $sigma + $binary_offset}]
        lappend low [expr {$weight * $median * (1.0 - $width)}]
        lappend high [expr {$weight * $median * (1.0 + $width)}]
    }

    return [dict create \
        unit_low [expr {$median * (1.0 - $unit)}] \
        unit_high [expr {$median * (1.0 + $unit)}] \
        level_low [expr {$unit_nominal * (1.0 - $level)}] \
        level_high [expr {$unit_nominal * (1.0 + $level)}] \
        bit_low $low bit_high $high \
        none_low [expr {-5.0 * $reading_rms}] \
        none_high [expr {$none_leakage + $window_sigmas * $reading_rms}]]
}

proc ::idac::microamperes {current} {
    format "%.4f uA" [expr {1e6 * $current}]
}

proc ::idac::binned {name message {selection {}} {parked {}}} {
    dict create bin $name exit [bin_exit $name] message $message \
        selection $selection parked $parked
}

# Bins one part: the readings in their windows, at least count good units,
# then the selection among the good units and its predicted transfer.
proc ::idac::bin {measurement {count 15}} {
    variable linearity_limit
    variable inl_guard
    variable dnl_guard

    set unitCurrents [dict get $measurement units]
    set bitCurrents [dict get $measurement bits]
    set none [dict get $measurement none]
    set units [llength $unitCurrents]
    require_count $count "used unit count" 1
    if {$count > $units} {
        return -code error -errorcode {IDAC VALUE} \
            "cannot use $count of $units units"
    }
    foreach current [concat $unitCurrents $bitCurrents $none] {
        require_number $current "branch current"
    }
    set median [median $unitCurrents]
    set window [windows $units [llength $bitCurrents] $median]

    # none reading
    if {$none > [dict get $window none_high]} {
        return [binned none [format "none reading %.1f nA is above its window of\
            %.1f nA" [expr {1e9 * $none}] [expr {1e9 * [dict get $window none_high]}]]]
    }

    # unit level
    if {$median < [dict get $window level_low] || $median > [dict get $window level_high]} {
        return [binned level "unit median [microamperes $median] is outside\
            its window of [microamperes [dict get $window level_low]] to\
            [microamperes [dict get $window level_high]]"]
    }

    # bits against the unit median
    set bit 0
    foreach current $bitCurrents low [dict get $window bit_low] high [dict get $window bit_high] {
        if {$current < $low || $current > $high} {
            return [binned bits "b$bit carries [microamperes $current], outside\
                its window of [microamperes $low] to [microamperes $high]\
                (against the unit median [microamperes $median])"]
        }
        incr bit
    }

    # good units
    set parked {}
    set described {}
    set unit 0
    foreach current $unitCurrents {
        if {$current < [dict get $window unit_low] || $current > [dict get $window unit_high]} {
            lappend parked $unit
            lappend described "u$unit [microamperes $current]"
        }
        incr unit
    }
    set good [expr {$units - [llength $parked]}]
    if {$good < $count} {
        return [binned units "$good units in their window of\
            [microamperes [dict get $window unit_low]] to\
            [microamperes [dict get $window unit_high]], $count needed; outside:\
            [join $described {, }]" {} $parked]
    }

    set selection [select $measurement $count $parked]
    set transfer [dict get $selection transfer]

    # predicted transfer
    for {set code 1} {$code < [llength $transfer]} {incr code} {
        set step [expr {[lindex $transfer $code] - [lindex $transfer $code-1]}]
        if {$step <= 0} {
            return [binned monotonic [format "predicted current changes by %+.1f nA\
                from code %d to code %d" [expr {1e9 * $step}] [expr {$code - 1}] $code] \
                $selection $parked]
        }
    }
    set linearity [linearity $transfer]
    foreach figure {inl dnl} guard [list $inl_guard $dnl_guard] {
        set limit [expr {$linearity_limit - $guard}]
        if {[dict get $linearity $figure] > $limit} {
            return [binned $figure [format "predicted %s %.4f LSB at code %d is above\
                %.2f LSB, the specification's %.1f LSB less a guard band of %.2f LSB" \
                [string toupper $figure] [dict get $linearity $figure] \
                [dict get $linearity ${figure}_code] $limit $linearity_limit $guard] \
                $selection $parked]
        }
    }

    set message [format "predicted INL %.4f LSB and DNL %.4f LSB, within %.2f and %.2f LSB" \
        [dict get $linearity inl] [dict get $linearity dnl] \
        [expr {$linearity_limit - $inl_guard}] [expr {$linearity_limit - $dnl_guard}]]
    if {[llength $parked] > 0} {
        append message "; parked outside the unit window: [join $described {, }]"
    }
    return [binned pass $message $selection $parked]
}
