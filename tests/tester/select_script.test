source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $topDirectory tester select.tcl]

# Returns the exit status, standard output and standard error.
proc run_select {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status -1
        }
    }
    return [list $status $output]
}

proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name = (.*)\$" $line -> value]} {
            return $value
        }
    }
    return {}
}

test script-1.1 {figures of a full-size part} -body {
    lassign [run_select [case part_outliers.meas]] status output
    set measurement [::idac::read_measurement [case part_outliers.meas]]
    set result [::idac::select $measurement]
    set reset [::idac::linearity [::idac::transfer [dict get $measurement units] \
        [::idac::reset_ranks 18 15] [dict get $measurement bits]]]
    list $status [figure $output ranks] \
        [near [figure $output inl_lsb] [dict get $result inl] 1e-4] \
        [near [figure $output dnl_lsb] [dict get $result dnl] 1e-4] \
        [near [figure $output inl_reset_lsb] [dict get $reset inl] 1e-4] \
        [string length [figure $output stream]]
} -result {0 {0 4 15 5 13 8 12 2 11 1 3 9 10 14 15 15 6 7} 1 1 1 72}

test script-1.2 {output files} -setup {
    set directory [makeDirectory selected]
} -body {
    lassign [run_select [case part_outliers.meas] -out [file join $directory part]] status output
    set channel [open [file join $directory part.ranks]]
    set ranks [string trim [read $channel]]
    close $channel
    set channel [open [file join $directory part.stream]]
    set stream [string trim [read $channel]]
    close $channel
    list $status $ranks [expr {$stream eq [::idac::stream $ranks]}] \
        [lsort [glob -tails -directory $directory *]]
} -cleanup {
    removeDirectory selected
} -result {0 {0 4 15 5 13 8 12 2 11 1 3 9 10 14 15 15 6 7} 1 {part.ranks part.stream}}

test script-1.3 {six of eight with options} -body {
    lassign [run_select [case six_of_eight_c.meas] -n 6 -bits 3 -units 8] status output
    list $status [figure $output subset] [string length [figure $output stream]]
} -result {0 {0 1 3 5 6 7} 24}

test script-2.1 {garbled file fails on one line and writes nothing} -setup {
    set directory [makeDirectory selected]
} -body {
    lassign [run_select [case garbled_negative.meas] -n 6 -bits 2 -units 8 \
        -out [file join $directory part]] status output
    list $status [llength [split $output \n]] \
        [string match {select: *garbled_negative.meas:10: *} $output] \
        [glob -nocomplain -directory $directory *]
} -cleanup {
    removeDirectory selected
} -result {1 1 1 {}}

test script-2.2 {missing file} -body {
    lassign [run_select [case absent.meas]] status output
    list $status [string match {select: *absent.meas: cannot open*} $output]
} -result {1 1}

test script-2.3 {unknown option} -body {
    lassign [run_select [case part_typical.meas] -m 15] status output
    list $status [string match {select: unknown option -m*} $output]
} -result {1 1}

test script-2.4 {no measurement file} -body {
    lassign [run_select -n 15] status output
    list $status [string match {select: usage:*} $output] \
        [string match {*none included, must be good to 5 nA rms} $output]
} -result {1 1 1}

test script-2.5 {output folder missing} -body {
    lassign [run_select [case part_typical.meas] -out [file join [temporaryDirectory] absent part]] status output
    list $status [string match {select: *} $output] \
        [file exists [file join [temporaryDirectory] absent]]
} -result {1 1 0}

cleanupTests
