# Test suite runner: the tester's tests here, others with -testdir

package require tcltest 2.5

# Known misses: tests that fail on code that is right by analysis.  They
# carry the constraint knownMiss, so they are listed here and skipped.
set knownMisses {}

set scratch /tmp
if {[info exists env(TMPDIR)]} {
    set scratch $env(TMPDIR)
}
set scratch [file join $scratch idac_tester_[pid]]
::tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -tmpdir $scratch -singleproc 0 {*}$argv

# Keep the suite totals, which the final cleanup resets.
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc keep_totals {command operation} {
    if {[lindex $command 1] eq "1"} {
        array set ::totals [array get ::tcltest::numTests]
    }
}
trace add execution ::tcltest::cleanupTests enter keep_totals

set fileErrors [::tcltest::runAllTests]
file delete -force $scratch

foreach miss $knownMisses {
    puts "known miss: $miss"
}
set failed $totals(Failed)
if {$fileErrors && $failed == 0} {
    puts "a test file stopped with an error"
    set failed 1
}
puts "[file tail [::tcltest::testsDirectory]]: $totals(Passed) passed, $failed failed"
exit [expr {$failed > 0}]
