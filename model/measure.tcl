# Measurements on the model bench's waveforms and the model's samples

package require math::fourier

namespace eval ::idac {}

proc ::idac::require_list {values what minimum} {
    if {[llength $values] < $minimum} {
        return -code error -errorcode {IDAC VALUE} "$what holds [llength $values] values, fewer than $minimum"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            return -code error -errorcode {IDAC VALUE} "$what holds \"$value\", not a number"
        }
    }
}

# first time after start at which a waveform crosses a level, interpolated
proc ::idac::crossing {times values level start} {
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= $start} continue
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {($before - $level) * ($after - $level) <= 0 && $before != $after} {
            set time_before [lindex $times [expr {$index - 1}]]
            return [expr {$time_before + ([lindex $times $index] - $time_before) * ($level - $before) / ($after - $before)}]
        }
    }
    return -code error -errorcode {IDAC VALUE} "no crossing of $level after $start"
}

# A first-order step from its start passes 20 % of the way at tau ln 1.25 and 80 % at
# tau ln 5. Returns tau and the step's start less the edge.
proc ::idac::step_fit {times values edge from to} {
    require_list $times times 3
    require_list $values values 3
    if {[llength $times] != [llength $values]} {
        return -code error -errorcode {IDAC VALUE} "[llength $times] times for [llength $values] values"
    }
    if {$from == $to} {
        return -code error -errorcode {IDAC VALUE} "the step has no height"
    }
    set low [crossing $times $values [expr {$from + 0.2 * ($to - $from)}] $edge]
    set high [crossing $times $values [expr {$from + 0.8 * ($to - $from)}] $edge]
    set tau [expr {($high - $low) / log(4)}]
    return [list $tau [expr {$low - $tau * log(1.25) - $edge}]]
}

# Largest difference between a waveform and a trace of (time since the edge, level) pairs, over
# the pairs from from to to seconds after the edge; the waveform is interpolated linearly.
# Returns the difference and the trace time where it is largest.
proc ::idac::trace_difference {times values edge trace from to} {
    require_list $times times 2
    require_list $values values 2
    if {[llength $times] != [llength $values]} {
        return -code error -errorcode {IDAC VALUE} "[llength $times] times for [llength $values] values"
    }
    set worst -1.0
    set worst_time {}
    set index 1
    set last [expr {[llength $times] - 1}]
    foreach pair [lsort -real -index 0 $trace] {
        if {[llength $pair] != 2} {
            return -code error -errorcode {IDAC VALUE} "trace point \"$pair\" is not a time and a level"
        }
        lassign $pair offset level
        require_list $pair "trace point" 2
        if {$offset < $from || $offset >= $to} continue
        set time [expr {$edge + $offset}]
        while {$index < $last && [lindex $times $index] < $time} { incr index }
        set time_before [lindex $times [expr {$index - 1}]]
        set time_after [lindex $times $index]
        if {$time < $time_before || $time > $time_after} {
            return -code error -errorcode {IDAC VALUE} "trace time $offset s after the edge is outside the waveform"
        }
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        set value [expr {$time_after == $time_before ? $after : $before + ($after - $before) * ($time - $time_before) / ($time_after - $time_before)}]
        if {abs($value - $level) > $worst} {
            set worst [expr {abs($value - $level)}]
            set worst_time $offset
        }
    }
    if {$worst < 0} {
        return -code error -errorcode {IDAC VALUE} "no trace point between $from and $to s after the edge"
    }
    return [list $worst $worst_time]
}

# largest difference between two INL lists, and its code
proc ::idac::track {first second} {
    require_list $first "first INL list" 1
    require_list $second "second INL list" 1
    if {[llength $first] != [llength $second]} {
        return -code error -errorcode {IDAC VALUE} "INL lists of [llength $first] and [llength $second] codes"
    }
    set worst 0.0
    set worst_code 0
    set code 0
    foreach a $first b $second {
        if {abs($a - $b) > $worst} {
            set worst [expr {abs($a - $b)}]
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# Spectrum of a coherent record with the signal in bin cycles: SFDR against the largest other
# bin up to half the rate, SNDR against all of them, DC left out, and the power of bins 1 to
# half the rate against the signal's (dBc). The length must be a power of two.
proc ::idac::spectrum {samples cycles} {
    set points [llength $samples]
    require_list $samples samples 8
    if {$points & ($points - 1)} {
        return -code error -errorcode {IDAC VALUE} "$points samples, not a power of two"
    }
    if {![string is entier -strict $cycles] || $cycles < 1 || $cycles >= $points / 2} {
        return -code error -errorcode {IDAC VALUE} "the signal bin $cycles is not inside 1 to [expr {$points / 2 - 1}]"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / $points}]
    set bins [::math::fourier::dft [lmap sample $samples {expr {$sample - $mean}}]]
    set signal 0.0
    set spur 0.0
    set spur_bin 0
    set rest 0.0
    set powers {}
    for {set bin 1} {$bin < $points / 2} {incr bin} {
        lassign [lindex $bins $bin] real imaginary
        set power [expr {$real ** 2 + $imaginary ** 2}]
        lappend powers $power
        if {$bin == $cycles} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
            if {$power > $spur} {
                set spur $power
                set spur_bin $bin
            }
        }
    }
    if {$signal <= 0} {
        return -code error -errorcode {IDAC VALUE} "no signal in bin $cycles"
    }
    # a spur-free record is held to the DFT's rounding
    set floor [expr {$signal * 1e-20}]
    return [dict create sfdr [expr {10 * log10($signal / max($spur, $floor))}] spur_bin $spur_bin \
        sndr [expr {10 * log10($signal / max($rest, $floor))}] \
        dbc [lmap power $powers {expr {10 * log10(max($power, $floor) / $signal)}}]]
}

# coherent sine codes over the full scale
proc ::idac::sine_codes {points cycles} {
    set codes {}
    for {set sample 0} {$sample < $points} {incr sample} {
        lappend codes [expr {round(127.5 + 127.5 * sin(2 * acos(-1) * $cycles * $sample / $points))}]
    }
    return $codes
}
