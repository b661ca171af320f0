source [file join [file dirname [file normalize [info script]]] common.tcl]

# Rank register model: 72 flops, SDI enters at flop 0 and SDO is flop 71,
# and unit u holds flops 4u+3 (MSB) to 4u.
proc register_shift {register bits} {
    set out {}
    foreach bit [split $bits {}] {
        append out [lindex $register end]
        set register [linsert [lrange $register 0 end-1] 0 $bit]
    }
    list $register $out
}

proc register_ranks {register} {
    set ranks {}
    for {set unit 0} {$unit < 18} {incr unit} {
        set rank 0
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set rank [expr {2 * $rank + [lindex $register [expr {4 * $unit + $bit}]]}]
        }
        lappend ranks $rank
    }
    return $ranks
}

proc valid_order {ranks} {
    expr {[lsort -integer $ranks] eq {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15 15}}
}

# Reset leaves ranks 0 to 14 on units 0 to 14.
proc reset_register {} {
    set register {}
    for {set unit 0} {$unit < 18} {incr unit} {
        set rank [expr {$unit < 15 ? $unit : 15}]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend register [expr {($rank >> $bit) & 1}]
        }
    }
    return $register
}

set ranks {8 0 2 3 4 5 6 7 15 9 10 11 12 13 14 15 15 1}
set expected [join {
    0001 1111 1111 1110 1101 1100 1011 1010 1001
    1111 0111 0110 0101 0100 0011 0010 0000 1000} {}]

# stream order
test stream-1.1 {unit 17 first, each rank MSB first} -body {
    ::idac::stream $ranks
} -result $expected

test stream-1.2 {reset order} -body {
    ::idac::stream [::idac::reset_ranks 18 15]
} -result [join {1111 1111 1111 1110 1101 1100 1011 1010 1001
    1000 0111 0110 0101 0100 0011 0010 0001 0000} {}]

test stream-1.3 {three-bit ranks} -body {
    ::idac::stream {0 4 5 1 3 7 2 7} 3
} -result 111010111011001101100000

test stream-1.4 {rank too wide} -body {
    ::idac::stream {0 16 2}
} -returnCodes error -result {rank of unit 1 does not fit 4 bits: "16"}

test stream-1.5 {a full load puts every rank on its unit} -body {
    lassign [register_shift [reset_register] [::idac::stream $ranks]] register
    register_ranks $register
} -result $ranks

# read-back
test readback-1.1 {full load reads back clean} -body {
    set sent [::idac::stream $ranks]
    lassign [register_shift [reset_register] $sent] register
    lassign [register_shift $register $sent] register readback
    list [::idac::compare_readback $sent $readback] [register_ranks $register]
} -result [list {} $ranks]

# Unit 0 holds rank 0 both after reset and in this order, so a load one
# rank short leaves a valid order that the decoder would accept.
set slipRanks {0 8 2 3 4 5 6 7 15 9 10 11 12 13 14 15 15 1}

test readback-1.2 {load one rank short still forms a valid order} -body {
    set sent [::idac::stream $slipRanks]
    lassign [register_shift [reset_register] [string range $sent 0 end-4]] register
    list [valid_order [register_ranks $register]] \
        [expr {[register_ranks $register] eq $slipRanks}]
} -result {1 0}

test readback-1.3 {load one rank short is caught by read-back} -body {
    set sent [::idac::stream $slipRanks]
    lassign [register_shift [reset_register] [string range $sent 0 end-4]] register
    lassign [register_shift $register $sent] register readback
    set mismatch [::idac::compare_readback $sent $readback]
    set bit [dict get $mismatch bit]
    list [expr {$bit >= 0 && $bit < 72}] \
        [string equal [string range $sent 0 $bit-1] [string range $readback 0 $bit-1]] \
        [expr {[dict get $mismatch sent] eq [string index $sent $bit]}] \
        [expr {[dict get $mismatch read] eq [string index $readback $bit]}] \
        [expr {[dict get $mismatch sent] ne [dict get $mismatch read]}]
} -result {1 1 1 1 1}

test readback-1.4 {load with four clocks too many is caught by read-back} -body {
    set sent [::idac::stream $slipRanks]
    lassign [register_shift [reset_register] "${sent}0000"] register
    lassign [register_shift $register $sent] register readback
    expr {[::idac::compare_readback $sent $readback] ne {}}
} -result 1

test readback-2.1 {mismatch names bit, unit and rank bit} -body {
    set sent [::idac::stream $ranks]
    set readback [string replace $sent 5 5 [expr {1 - [string index $sent 5]}]]
    ::idac::compare_readback $sent $readback
} -result {bit 5 unit 16 rank_bit 2 sent 1 read 0}

test readback-2.2 {last bit of unit 0} -body {
    set sent [::idac::stream $ranks]
    ::idac::compare_readback $sent [string replace $sent 71 71 1]
} -result {bit 71 unit 0 rank_bit 0 sent 0 read 1}

test readback-2.3 {short read-back} -body {
    set sent [::idac::stream $ranks]
    ::idac::compare_readback $sent [string range $sent 0 67]
} -result {bit 68 unit 0 rank_bit 3 sent 1 read {}}

test readback-2.4 {read-back with other characters} -body {
    ::idac::compare_readback 0101 01x1
} -returnCodes error -result {read-back stream holds characters other than 0 and 1}

cleanupTests
