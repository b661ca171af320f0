# TEST readings of one synthetic part, as a measurement file

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester idac_tester.tcl]

proc fail {message} {
    puts stderr "demo_part: $message"
    exit 1
}

if {[llength $argv] ni {1 2}} {
    fail "usage: tclsh benches/demo_part.tcl OUTPUT \[PART\]"
}
lassign $argv output part
if {$part eq ""} { set part 1 }
if {![string is entier -strict $part] || $part < 1} {
    fail "part must be a whole number from 1, got \"$part\""
}

# The part model is read from tester/synthetic.tcl itself. Its commands are evaluated in a child
# interpreter up to the first one that is not a setting or a procedure, where the study begins.
set script [file join $root tester synthetic.tcl]
if {[catch {open $script} handle]} { fail $handle }
set text [read $handle]
close $handle
set model [interp create]
$model eval [list info script $script]
$model eval {set argv {}}
set command ""
foreach line [split $text \n] {
    append command $line \n
    if {![info complete $command]} continue
    if {[string trim $command] ne "" && [string index [string trim $command] 0] ne "#"} {
        if {[lindex $command 0] ni {set proc source if}} break
        if {[catch {$model eval $command} message]} { fail "$script: $message" }
    }
    set command ""
}
foreach name {draw_part measurement} {
    if {[$model eval [list info procs $name]] eq ""} { fail "$script defines no $name" }
}
if {![$model eval {info exists seed}]} { fail "$script sets no seed" }

# the study's draws, up to this part
$model eval {expr {srand($seed)}}
for {set index 1} {$index <= $part} {incr index} {
    set drawn [$model eval draw_part]
}
set currents [$model eval [list measurement $drawn 1.0]]
set seed [$model eval {set seed}]
interp delete $model

# tester readings, none included, each with its own error
set names {}
set values {}
foreach {kind key} {u units b bits} {
    set index 0
    foreach current [dict get $currents $key] {
        lappend names $kind$index
        lappend values $current
        incr index
    }
}
lappend names none
lappend values [dict get $currents none]
set errors [::idac::reading_errors [llength $values] $::idac::reading_rms $part]
set readings [lmap value $values error $errors { expr {$value + $error} }]

file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "# TEST readings at 25 C and 1.2 V: synthetic part $part of tester/synthetic.tcl\
    (seed $seed), reading error [format %g [expr {1e9 * $::idac::reading_rms}]] nA rms"
foreach name $names reading $readings {
    puts $handle "$name [format %.6g $reading]"
}
close $handle

puts "synthetic part $part of tester/synthetic.tcl (seed $seed), readings with\
    [format %g [expr {1e9 * $::idac::reading_rms}]] nA rms error, in $output:"
set line ""
foreach name $names reading $readings {
    append line [format "  %-4s %8.1f nA" $name [expr {1e9 * $reading}]]
    if {[string length $line] > 60} {
        puts $line
        set line ""
    }
}
if {$line ne ""} { puts $line }
