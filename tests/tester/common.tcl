# Shared setup for the tester test files

package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set topDirectory [file dirname [file dirname $testDirectory]]
set caseDirectory [file join $topDirectory tests cases tester]
source [file join $topDirectory tester idac_tester.tcl]

proc case {name} {
    file join $::caseDirectory $name
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_lists {values expected {tolerance 1e-9}} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values reference $expected {
        if {abs($value - $reference) > $tolerance} {
            return 0
        }
    }
    return 1
}

# Write a copy of a measurement file with its lines in reverse order and
# unit i renamed to unit units-1-i.
proc mirror_case {path units name} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set mirrored {}
    foreach line [lreverse $lines] {
        if {[regexp {^\s*u([0-9]+)(\s.*)$} $line -> index rest]} {
            set line u[expr {$units - 1 - $index}]$rest
        }
        lappend mirrored $line
    }
    makeFile [join $mirrored \n] $name
}
