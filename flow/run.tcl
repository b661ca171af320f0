# selection decoder through the stock OpenROAD flow

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh flow/run.tcl FOLDER"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}

set flow [file dirname [file normalize [info script]]]
set folder [file normalize [lindex $argv 0]]
set results $folder/results/ihp-sg13g2/idac_decoder/base

# A run starts empty, so that no report of an earlier one is read.
foreach part {logs objects reports results} {
    file delete -force $folder/$part
}
file mkdir $folder

# flow, route and final report
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow/config.mk \
    WORK_HOME=$folder NUM_CORES=2]
set log $folder/flow.log
cd $folder
if {[catch {exec {*}$make finish >& $log} message]} {
    puts stderr [exec tail -n 30 $log]
    fail "the OpenROAD flow stopped (log $log)"
}

# timing at each corner
proc flow_variable {name} {
    global env flow
    set printed [exec make -s -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow/config.mk print-$name]
    return [string trim [string range $printed [string length "$name:"] end]]
}
set env(TIMING_RESULTS) $results
set env(TIMING_SDC) $flow/idac_decoder.sdc
set env(TIMING_RULES) [flow_variable RCX_RULES]
foreach corner {slow fast} {
    set env(TIMING_CORNER) $corner
    set env(TIMING_LIBERTY) [flow_variable [string toupper $corner]_LIB_FILES]
    set env(TIMING_REPORT) $folder/timing_$corner.rpt
    set log $folder/timing_$corner.log
    if {[catch {exec openroad -no_init -exit $flow/timing.tcl >& $log} message]} {
        puts stderr [exec tail -n 30 $log]
        fail "timing at the $corner corner stopped (log $log)"
    }
}
