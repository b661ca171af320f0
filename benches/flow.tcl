# decoder flow: routing violations, and slack of setup, hold and the reset's recovery and removal
# at the slow and fast corners

package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this bench through signoff"
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $::env(SIGNOFF_DIR) flow]
set results $folder/results/ihp-sg13g2/idac_decoder/base

proc read_text {path} {
    if {![file exists $path]} { fail "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# flow
if {[catch {exec tclsh $root/flow/run.tcl $folder 2>@ stderr} message]} {
    fail "the flow failed: $message"
}

# routing violations
set route_log $folder/logs/ihp-sg13g2/idac_decoder/base/5_2_route.json
read_text $folder/reports/ihp-sg13g2/idac_decoder/base/5_route_drc.rpt
if {[catch {json::json2dict [read_text $route_log]} metrics]} {
    fail "$route_log is not JSON: $metrics"
}
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "$route_log has no detailed-routing violation count"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations] || $violations < 0} {
    fail "$route_log gives '$violations' violations"
}

# slack at each corner
foreach corner {slow fast} {
    set report $folder/timing_$corner.rpt
    set text [read_text $report]
    foreach check {setup hold recovery removal} {
        if {![regexp -line "^${check}_slack (\\S+)$" $text -> value]
            || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "$report has no finite $check slack"
        }
        set slack($check,$corner) $value
    }
}

# figures
puts "route_violations = $violations"
foreach check {setup hold recovery removal} {
    puts "${check}_slack_ns = [expr {min($slack($check,slow), $slack($check,fast))}]"
    foreach corner {slow fast} {
        puts "${check}_slack_${corner}_ns = $slack($check,$corner)"
    }
}
