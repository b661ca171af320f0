# Unit selection from a TEST measurement file

source [file join [file dirname [file normalize [info script]]] idac_tester.tcl]

proc usage {} {
    return "usage: tclsh select.tcl MEASUREMENT_FILE \[-n 15\] \[-bits 4\]\
        \[-units 18\] \[-out PREFIX\]; every reading, none included, must be\
        good to [format %g [expr {1e9 * $::idac::reading_rms}]] nA rms"
}

proc parse_arguments {arguments} {
    set options [dict create -n 15 -bits 4 -units 18 -out {}]
    set path {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                error "$word needs a value; [usage]"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error "unknown option $word; [usage]"
        } elseif {$path eq ""} {
            set path $word
        } else {
            error "more than one measurement file; [usage]"
        }
    }
    if {$path eq ""} {
        error [usage]
    }
    return [dict replace $options path $path]
}

proc output_paths {prefix} {
    list $prefix.ranks $prefix.stream $prefix.ranks.partial $prefix.stream.partial
}

# Every output of the prefix is removed before anything is read, so a run
# that fails or bins its part leaves none, old or new.
proc clear_outputs {prefix measurement} {
    if {$prefix eq ""} {
        return
    }
    if {[string index $prefix end] eq "/" || [file isdirectory $prefix]} {
        error "-out $prefix is a directory; PREFIX names files PREFIX.ranks and PREFIX.stream"
    }
    set folder [file dirname $prefix]
    if {![file isdirectory $folder]} {
        error "-out $prefix: folder $folder does not exist"
    }
    foreach path [output_paths $prefix] {
        if {[file normalize $path] eq [file normalize $measurement]} {
            error "-out $prefix would overwrite the measurement file $measurement"
        }
        if {[file isdirectory $path]} {
            error "-out $prefix: $path is a directory"
        }
    }
    foreach path [output_paths $prefix] {
        file delete $path
    }
}

proc check_counts {options} {
    set register [expr {$::idac::register_units * $::idac::register_bits}]
    set parked [expr {(1 << $::idac::register_bits) - 1}]
    foreach {option minimum maximum reason} [list \
            -n 1 $::idac::register_used "the rank register's\
                $::idac::register_bits-bit ranks hold 0 to\
                [expr {$parked - 1}] for the units used and $parked for a\
                parked unit" \
            -bits 0 $::idac::register_bits "the DAC has\
                $::idac::register_bits binary bits" \
            -units 1 $::idac::register_units "the rank register holds\
                $::idac::register_units units in $register bits"] {
        set value [dict get $options $option]
        if {![string is entier -strict $value] || $value < $minimum} {
            error "$option needs an integer of at least $minimum, got \"$value\""
        }
        if {$value > $maximum} {
            error "$option $value is too large: $reason ($option $maximum at most)"
        }
    }
    if {[dict get $options -n] > [dict get $options -units]} {
        error "cannot use [dict get $options -n] of [dict get $options -units]\
            units"
    }
}

proc write_outputs {prefix contents} {
    set written {}
    try {
        foreach {suffix text} $contents {
            set channel [open $prefix$suffix.partial w]
            lappend written $prefix$suffix.partial
            puts $channel $text
            close $channel
        }
        foreach {suffix text} $contents {
            file rename -force $prefix$suffix.partial $prefix$suffix
            lappend written $prefix$suffix
        }
    } on error {message options} {
        foreach path $written {
            file delete -force $path
        }
        return -options $options $message
    }
}

proc main {arguments} {
    set options [parse_arguments $arguments]
    set prefix [dict get $options -out]
    clear_outputs $prefix [dict get $options path]
    check_counts $options
    set count [dict get $options -n]
    set units [dict get $options -units]
    set measurement [::idac::read_measurement [dict get $options path] \
        $units [dict get $options -bits]]

    set part [::idac::bin $measurement $count]
    if {[dict get $part bin] ne "pass"} {
        puts "bin = [dict get $part bin]: [dict get $part message]"
        return [dict get $part exit]
    }
    set result [dict get $part selection]

    # reset order for comparison
    set reset [::idac::linearity [::idac::transfer \
        [dict get $measurement units] [::idac::reset_ranks $units $count] \
        [dict get $measurement bits] $count]]

    set ranks [dict get $result ranks]
    set stream [::idac::stream $ranks [dict get $result rank_bits]]
    if {$prefix ne ""} {
        write_outputs $prefix [list .ranks $ranks .stream $stream]
    }

    puts "bin = pass: [dict get $part message]"
    puts "subset = [dict get $result subset]"
    puts "order = [dict get $result order]"
    puts "ranks = $ranks"
    puts [format "inl_lsb = %.4f" [dict get $result inl]]
    puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
    puts [format "inl_reset_lsb = %.4f" [dict get $reset inl]]
    puts [format "dnl_reset_lsb = %.4f" [dict get $reset dnl]]
    puts "stream = $stream"
    return 0
}

if {[catch {main $argv} status]} {
    puts stderr "select: [string map {\n { }} $status]"
    exit 1
}
exit $status
