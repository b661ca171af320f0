# idac decoder: the self-checking bench of the selection decoder in the real-number model, in
# Icarus, loading the stream that the tester's selection writes for a committed part

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester idac_tester.tcl]

proc fail {message} {
    puts stderr "decoder: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run this bench through signoff"
}
set dir $::env(SIGNOFF_DIR)
set part [file join $root tests cases tester part_outliers.meas]
set parameters [file join $root tests cases decoder nominal.params]
set sources [lmap path {rtl/idac_decoder.sv model/idac_model.sv tests/decoder/idac_decoder_tb.sv} {
    file join $root $path
}]
set used 15

# selection
if {[catch {::idac::select [::idac::read_measurement $part]} choice]} {
    fail "selection on $part: $choice"
}
set ranks [dict get $choice ranks]
set units [llength $ranks]
set unused [::idac::unused_rank $used]
set reset [::idac::reset_ranks $units $used]

# Bad orders: a parked unit takes rank 3, so every rank is there and one twice; the unit of
# the last rank is parked, so one rank is missing and none repeated.
set parked [lsearch -exact $ranks $unused]
set last [lsearch -exact $ranks [expr {$used - 1}]]
if {$parked < 0 || $last < 0} {
    fail "the selection on $part parks no unit or leaves rank [expr {$used - 1}] out: $ranks"
}
set repeated [lreplace $ranks $parked $parked 3]
set missing [lreplace $ranks $last $last $unused]

# Unit 0, sent last, parked: every rank arrives before the last bit, so a load one bit short
# fails on its length alone.
set short [lreplace $ranks $parked $parked [lindex $ranks 0]]
lset short 0 $unused

# testbench inputs
set inputs [file join $dir decoder_inputs.txt]
set handle [open $inputs w]
puts $handle "stream [::idac::stream $ranks]"
puts $handle "ranks $ranks"
puts $handle "reset_stream [::idac::stream $reset]"
puts $handle "reset_ranks $reset"
puts $handle "repeated_stream [::idac::stream $repeated]"
puts $handle "missing_stream [::idac::stream $missing]"
puts $handle "short_stream [::idac::stream $short]"
close $handle

# compile
set program [file join $dir decoder_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s idac_decoder_tb -o $program {*}$sources 2>@1} output]} {
    fail "iverilog failed:\n$output"
}

# run
set log [file join $dir decoder_tb.log]
cd $dir
set status [catch {
    exec vvp -n $program +model_parameters=$parameters +inputs=$inputs >& $log
} output]
set text ""
if {[file exists $log]} {
    set handle [open $log]
    set text [read $handle]
    close $handle
}
# The testbench stops itself at its own simulated-time limit.
if {$status} {
    set tail [join [lrange [split $text \n] end-20 end] \n]
    fail "the testbench stopped before its counts ($output); log in $log:\n$tail"
}

# counts
foreach line [split $text \n] {
    if {[regexp {^(FAIL|UNKNOWN) } $line]} {
        puts $line
        continue
    }
    if {![regexp {^(failures|checks|reset_unknowns) = (.*)$} $line -> name value]} continue
    if {[info exists counts($name)]} {
        fail "the testbench printed $name twice; log in $log"
    }
    if {![string is integer -strict $value] || $value < 0} {
        fail "cannot read $name from '$line'; log in $log"
    }
    set counts($name) $value
}
foreach name {failures checks reset_unknowns} {
    if {![info exists counts($name)]} {
        fail "the testbench printed no $name count; log in $log"
    }
}
if {$counts(checks) == 0} {
    fail "the testbench checked nothing; log in $log"
}
foreach name {failures checks reset_unknowns} {
    puts "$name = $counts($name)"
}
