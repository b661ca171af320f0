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
        regsub {\n?child process exited abnormally$} $output {} output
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
    lassign [run_select [case pass_six_of_eight.meas] -n 6 -bits 3 -units 8] status output
    list $status [figure $output subset] [string length [figure $output stream]]
} -result {0 {0 1 3 4 5 7} 24}

test script-1.4 {a part of 2 uA units bins on its level} -body {
    lassign [run_select [case six_of_eight_c.meas] -n 6 -bits 3 -units 8] status output
    list $status [string match {bin = level: unit median 2.0103 uA is outside its window of 3.8534 uA to 4.1466 uA} $output]
} -result {3 1}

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

# Runs the command with -out into a folder that holds stale outputs of the
# same prefix, and returns the status, the output and the files left.
proc run_with_stale {args} {
    set directory [makeDirectory stale]
    foreach suffix {.ranks .stream} {
        makeFile old [file join $directory part$suffix]
    }
    lassign [run_select {*}$args -out [file join $directory part]] status output
    set left [lsort [glob -nocomplain -tails -directory $directory *]]
    removeDirectory stale
    list $status $output $left
}

# rejected files: one line on stderr naming the file and line, exit 1,
# nothing left of the prefix
foreach {name pattern} {
    reject_empty.meas {*reject_empty.meas: holds no readings}
    reject_extra_unit.meas {*reject_extra_unit.meas:20: u18 is out of range (u0 to u17)}
    reject_missing_unit.meas {*reject_missing_unit.meas:25: end of file without a reading of u7}
    reject_duplicate.meas {*reject_duplicate.meas:20: second reading of u3 (first on line 5)}
    reject_nan.meas {*reject_nan.meas:6: reading of u4 is not a number: "NaN"}
    reject_inf.meas {*reject_inf.meas:6: reading of u4 is not a number: "inf"}
    reject_1e308.meas {*reject_1e308.meas:6: reading of u4 is 1e308 A, above 1 mA, *}
    reject_1e999.meas {*reject_1e999.meas:6: reading of u4 is 1e999 A, above 1 mA, *}
    reject_microamperes.meas {*reject_microamperes.meas:2: reading of u0 is 3.96908 A, above 1 mA, *(readings are in amperes)}
    reject_one_microampere.meas {*reject_one_microampere.meas:11: reading of u9 is 3.96558 A, above 1 mA, *}
    reject_comma.meas {*reject_comma.meas:2: reading of u0 is not a number: "3,96908e-06"}
    reject_all_zero.meas {*reject_all_zero.meas:26: every reading is 0 A, so the meter read no current}
    garbled_negative.meas {*garbled_negative.meas:10: reading of b1 is negative, below -25 nA: -4.9908e-07}
} {
    test script-3.$name "rejected file $name" -body {
        set arguments [list [case $name]]
        if {[string match garbled_* $name]} {
            lappend arguments -units 8 -bits 2 -n 6
        }
        lassign [run_with_stale {*}$arguments] status output left
        list $status [llength [split $output \n]] [string match "select: $pattern" $output] $left
    } -result {1 1 1 {}}
}

# bins: one line on stdout naming the bin, its exit code, no stream
foreach {name bin status pattern} {
    bin_none.meas none 2 {none reading 2000.0 nA is above its window of 51.0 nA}
    bin_level.meas level 3 {unit median 3.7967 uA is outside its window of 3.8600 uA to 4.1400 uA}
    bin_bits_dead.meas bits 4 {b1 carries -0.0005 uA, outside its window of 0.4631 uA to 0.5360 uA *}
    bin_units_14.meas units 5 {14 units in their window of * 15 needed; outside: u1 *, u5 *, u9 4.2982 uA, u13 3.6982 uA}
    bin_units_12.meas units 5 {12 units in their window of * 15 needed; outside: u0 *, u3 *, u6 39.9982 uA, u8 *, u12 *, u16 *}
    bin_monotonic.meas monotonic 6 {predicted current changes by -22.5 nA from code 31 to code 32}
    bin_inl.meas inl 7 {predicted INL 0.6102 LSB at code 15 is above 0.37 LSB, *}
    bin_dnl.meas dnl 8 {predicted DNL 0.3601 LSB at code 136 is above 0.32 LSB, *}
} {
    test script-4.$name "bin $bin from $name" -body {
        lassign [run_with_stale [case $name]] code output left
        list $code [llength [split $output \n]] [string match "bin = $bin: $pattern" $output] $left
    } -result [list $status 1 1 {}]
}

# passing parts: the parked unit holds rank 15 and ranks 0 to 14 appear once
foreach {name unit parked} {
    bin_pass_equal.meas {} {}
    bin_pass_dead_unit.meas 5 {u5 -0.0018 uA}
    bin_pass_shorted_unit.meas 5 {u5 39.9982 uA}
} {
    test script-5.$name "passing part $name" -setup {
        set directory [makeDirectory selected]
    } -body {
        lassign [run_select [case $name] -out [file join $directory part]] status output
        set channel [open [file join $directory part.stream]]
        set stream [string trim [read $channel]]
        close $channel
        set ranks [figure $output ranks]
        set line [lindex [split $output \n] 0]
        set named {}
        regexp {parked outside the unit window: (.*)$} $line -> named
        list $status [string match "bin = pass: predicted INL * LSB and DNL * LSB, within 0.37 and 0.32 LSB*" $line] \
            [expr {$named eq $parked}] \
            [expr {$unit eq "" ? [expr {$ranks eq [::idac::reset_ranks 18 15]}] : [lindex $ranks $unit] == 15}] \
            [lsort -integer [lsearch -all -inline -not $ranks 15]] \
            [expr {$stream eq [::idac::stream $ranks] && $stream eq [figure $output stream]}]
    } -cleanup {
        removeDirectory selected
    } -result {0 1 1 1 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} 1}
}

# CRLF, a byte-order mark and tabs are read as the plain file is: a tester
# host on another system writes them, and none of them changes a reading.
foreach name {accept_crlf.meas accept_bom.meas accept_tabs.meas} {
    test script-6.$name "accepted form $name" -body {
        set plain [run_select [case part_typical.meas]]
        set other [run_select [case $name]]
        list [lindex $other 0] [expr {$plain eq $other}]
    } -result {0 1}
}

# arguments beyond the register, and output prefixes
foreach {arguments pattern} {
    {-n 16} {select: -n 16 is too large: the rank register's 4-bit ranks hold 0 to 14 for the units used and 15 for a parked unit (-n 15 at most)}
    {-units 19} {select: -units 19 is too large: the rank register holds 18 units in 72 bits (-units 18 at most)}
    {-bits 5} {select: -bits 5 is too large: the DAC has 4 binary bits (-bits 4 at most)}
    {-n 0} {select: -n needs an integer of at least 1, got "0"}
    {-units 8 -bits 2 -n 6} {select: *part_typical.meas:10: u8 is out of range (u0 to u7)}
} {
    test script-7.[join $arguments {}] "arguments $arguments" -body {
        lassign [run_with_stale [case part_typical.meas] {*}$arguments] status output left
        list $status [string match $pattern $output] $left
    } -result {1 1 {}}
}

test script-7.directory-prefix {output prefix that is a folder} -setup {
    set directory [makeDirectory selected]
    makeFile old [file join $directory keep]
} -body {
    lassign [run_select [case part_typical.meas] -out $directory] status output
    list $status [string match "select: -out * is a directory; *" $output] \
        [glob -nocomplain -tails -directory $directory *] [file exists $directory.ranks]
} -cleanup {
    removeDirectory selected
} -result {1 1 keep 0}

test script-7.slash-prefix {output prefix ending in a slash} -setup {
    set directory [makeDirectory selected]
} -body {
    lassign [run_select [case part_typical.meas] -out $directory/] status output
    list $status [string match "select: -out */ is a directory; *" $output] \
        [glob -nocomplain -directory $directory *]
} -cleanup {
    removeDirectory selected
} -result {1 1 {}}

test script-7.output-folder {an output name that is a folder} -setup {
    set directory [makeDirectory selected]
    file mkdir [file join $directory part.stream]
} -body {
    lassign [run_select [case part_typical.meas] -out [file join $directory part]] status output
    list $status [string match "select: -out *: *part.stream is a directory" $output] \
        [lsort [glob -nocomplain -tails -directory $directory *]]
} -cleanup {
    removeDirectory selected
} -result {1 1 part.stream}

test script-7.input-directory {measurement path that is a folder} -body {
    lassign [run_select [file join $topDirectory tests cases tester]] status output
    list $status [string match {select: */tester: is a directory, not a measurement file} $output]
} -result {1 1}

test script-7.missing-stale {a missing file leaves nothing of the prefix} -body {
    lassign [run_with_stale [case absent.meas]] status output left
    list $status [string match {select: *absent.meas: cannot open: no such file or directory} $output] $left
} -result {1 1 {}}

test script-7.overwrite-input {output that would overwrite the measurement} -setup {
    set directory [makeDirectory selected]
    set path [makeFile [string trim [exec cat [case part_typical.meas]]] [file join $directory part.stream]]
} -body {
    lassign [run_select $path -out [file join $directory part]] status output
    list $status [string match "select: -out * would overwrite the measurement file *" $output] \
        [file exists $path]
} -cleanup {
    removeDirectory selected
} -result {1 1 1}

cleanupTests
