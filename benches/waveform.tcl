# Readers shared by the posts of the whole-DAC transients: the stimulus plan and the wrdata table

# key and values a line; every key named must be there
proc read_plan {path keys} {
    if {![file exists $path]} { fail "missing $path" }
    set handle [open $path]
    set plan {}
    while {[gets $handle line] >= 0} {
        dict set plan [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    foreach key $keys {
        if {![dict exists $plan $key]} { fail "$path gives no $key" }
    }
    return $plan
}

# A wrdata table with its vector names on the first line and one time column, on an even grid
# (the decks linearize it); sets names, rows and step.
proc read_waveform {path minimum} {
    global names rows step
    if {![file exists $path]} { fail "missing $path" }
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] ne ""} { lappend rows [regexp -all -inline {\S+} $line] }
    }
    close $handle
    if {[llength $rows] < $minimum} { fail "[file tail $path] holds too few points" }
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {$step <= 0} { fail "[file tail $path] has no time step" }
}

proc column {name} {
    set index [lsearch -exact $::names $name]
    if {$index < 0} { fail "no column $name in the waveform" }
    return $index
}

proc sample {time index} {
    set row [expr {int(round(($time - [lindex $::rows 0 0]) / $::step))}]
    if {$row >= [llength $::rows]} { fail "sample at $time s lies past the run" }
    set value [lindex $::rows $row $index]
    if {![string is double -strict $value]} { fail "unreadable value '$value' at $time s" }
    return $value
}
