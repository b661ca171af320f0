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
    foreach {option minimum} {-n 1 -bits 0 -units 1} {
        set value [dict get $options $option]
        if {![string is entier -strict $value] || $value < $minimum} {
            error "$option needs an integer of at least $minimum, got \"$value\""
        }
    }
    if {[dict get $options -n] > [dict get $options -units]} {
        error "cannot use [dict get $options -n] of [dict get $options -units]\
            units"
    }
    return [dict replace $options path $path]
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
    set count [dict get $options -n]
    set units [dict get $options -units]
    set measurement [::idac::read_measurement [dict get $options path] \
        $units [dict get $options -bits]]
    set result [::idac::select $measurement $count]

    # reset order for comparison
    set reset [::idac::linearity [::idac::transfer \
        [dict get $measurement units] [::idac::reset_ranks $units $count] \
        [dict get $measurement bits] $count]]

    set ranks [dict get $result ranks]
    set stream [::idac::stream $ranks [dict get $result rank_bits]]
    if {[dict get $options -out] ne ""} {
        write_outputs [dict get $options -out] \
            [list .ranks $ranks .stream $stream]
    }

    puts "subset = [dict get $result subset]"
    puts "order = [dict get $result order]"
    puts "ranks = $ranks"
    puts [format "inl_lsb = %.4f" [dict get $result inl]]
    puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
    puts [format "inl_reset_lsb = %.4f" [dict get $reset inl]]
    puts [format "dnl_reset_lsb = %.4f" [dict get $reset dnl]]
    puts "stream = $stream"
}

if {[catch {main $argv} message]} {
    puts stderr "select: [string map {\n { }} $message]"
    exit 1
}
