# Predicted INL and DNL against the true figures of the chosen order, on synthetic parts read with the tester's error

set here [file dirname [file normalize [info script]]]
source [file join $here idac_tester.tcl]

lassign $argv parts sigmas
if {$parts eq ""} {
    set parts 2000
}
if {$sigmas eq ""} {
    set sigmas budget
}
if {![string is entier -strict $parts] || $parts < 2} {
    puts stderr "guard_band: part count must be an integer of at least 2, got \"$parts\""
    exit 1
}

# the budgeted sigmas at 25 C, as in the synthetic study, or the mismatch record at tt
set unitCurrent 4e-6
switch -- $sigmas {
    budget {
        lassign {0.006 0.004 0.02} unitSigma binarySigma branchSigma
    }
    record {
        lassign {0.00422 0.00252 0.00677} unitSigma binarySigma branchSigma
    }
    default {
        puts stderr "guard_band: sigmas are budget or record, got \"$sigmas\""
        exit 1
    }
}
set bitBranches {1 2 4 8}
set none 1.9e-9

# One seed a part for its currents and one for its readings, so a part is
# the same at any part count.
proc draw_part {part} {
    global unitCurrent unitSigma binarySigma branchSigma bitBranches
    set deviates [::idac::reading_errors 83 1.0 [expr {1000 + $part}]]
    set units [lmap deviate [lrange $deviates 0 17] {
        expr {$unitCurrent * (1.0 + $unitSigma * $deviate)}
    }]
    set mean [expr {[::tcl::mathop::+ {*}$units] / 18.0}]
    set total [expr {4.0 * $mean * (1.0 + $binarySigma * [lindex $deviates 18])}]
    set weights [lmap deviate [lrange $deviates 19 82] {
        expr {1.0 + $branchSigma * $deviate}
    }]
    set share [expr {$total / [::tcl::mathop::+ {*}$weights]}]
    set bits {}
    set first 0
    foreach count $bitBranches {
        set last [expr {$first + $count - 1}]
        lappend bits [expr {$share * [::tcl::mathop::+ {*}[lrange $weights $first $last]]}]
        set first [expr {$last + 1}]
    }
    return [dict create units $units bits $bits]
}

# Every reading, none included, carries its own error, and the none reading
# is taken off every branch as read_measurement does.
proc read_part {currents part} {
    global none
    set errors [::idac::reading_errors 23 $::idac::reading_rms [expr {500000 + $part}]]
    set noneError [lindex $errors 22]
    set units [lmap current [dict get $currents units] error [lrange $errors 0 17] {
        expr {$current + $error - $noneError}
    }]
    set bits [lmap current [dict get $currents bits] error [lrange $errors 18 21] {
        expr {$current + $error - $noneError}
    }]
    return [dict create units $units bits $bits none [expr {$none + $noneError}]]
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sorted [lsort -real $values]
    list $mean [expr {sqrt($sum / ($count - 1))}] [lindex $sorted 0] [lindex $sorted end]
}

set errors {inl {} dnl {}}
set binned {inl 0 dnl 0}
set escaped {inl 0 dnl 0}
for {set part 0} {$part < $parts} {incr part} {
    set currents [draw_part $part]
    set choice [::idac::select [read_part $currents $part]]
    set actual [::idac::linearity [::idac::transfer [dict get $currents units] \
        [dict get $choice ranks] [dict get $currents bits]]]
    foreach figure {inl dnl} {
        dict lappend errors $figure [expr {[dict get $actual $figure] - [dict get $choice $figure]}]
        set limit [expr {$::idac::linearity_limit - [set ::idac::${figure}_guard]}]
        if {[dict get $choice $figure] > $limit} {
            dict incr binned $figure
        } elseif {[dict get $actual $figure] > $::idac::linearity_limit} {
            dict incr escaped $figure
        }
    }
}

puts "true less predicted peak of the chosen order, $parts synthetic parts at the $sigmas sigmas,\
    [format %g [expr {1e9 * $::idac::reading_rms}]] nA rms on every reading, LSB"
puts "| figure | mean | sigma | 3 sigma | lowest | highest | limit | parts above it | passed parts above 0.5 LSB |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach figure {inl dnl} {
    lassign [statistics [dict get $errors $figure]] mean sigma lowest highest
    puts [format "| %s | %+.4f | %.4f | %.4f | %+.4f | %+.4f | %.2f | %d | %d |" \
        [string toupper $figure] $mean $sigma [expr {3.0 * $sigma}] $lowest $highest \
        [expr {$::idac::linearity_limit - [set ::idac::${figure}_guard]}] \
        [dict get $binned $figure] [dict get $escaped $figure]]
}
