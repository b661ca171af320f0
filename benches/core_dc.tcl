# idac core in one ngspice session: codes clocked into the drivers, currents read once settled

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester idac_tester.tcl]

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set dir $::env(SIGNOFF_DIR)
set pdk /opt/pdk
if {[info exists ::env(PDK_ROOT)]} { set pdk $::env(PDK_ROOT) }
set stdcells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file exists $stdcells]} { fail "no $stdcells" }

# deck
set lines [list "* idac core, codes clocked in" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include $stdcells" \
    ".include $root/benches/fixture.sp" \
    ".include $root/spice/idac_array.sp" \
    ".include $root/spice/idac_core.sp" \
    ".include $root/spice/idac_slice.sp" \
    "" \
    "VA VDD 0 \{vdd\}" \
    "VD VDDD 0 \{vddd\}" \
    "VR VREF 0 \{vref\}" \
    "VIREF IREF IRP 0" \
    "XREF IRP VREF 0 idac_reference" \
    "VHD HD 0 \{vhold\}" \
    "RHD HD DUMP 10" \
    "VHT HT 0 \{vhold\}" \
    "RHT HT TEST 10" \
    "VOM OUT OUTL 0" \
    "XLOAD OUTL 0 idac_row_load" \
    "" \
    "* CLK through the kit's buffer" \
    "VCK CKS 0 PWL(0 0 1 0)" \
    "RCK CKS CKI 50" \
    "XBCK CLK CKI VDDD 0 sg13g2_buf_4" \
    "" \
    "* lines through 50 Ohm"]

# Each transient sets the waveforms of VCK and of every line source.
set line_names {}
for {set unit 0} {$unit < 18} {incr unit} { lappend line_names U$unit }
for {set bit 0} {$bit < 4} {incr bit} { lappend line_names B$bit }
for {set branch 0} {$branch < 22} {incr branch} { lappend line_names T$branch }
foreach name $line_names {
    lappend lines "V$name ${name}S 0 PWL(0 0 1 0)" "R$name ${name}S $name 50"
}

set ports "VDD VDDD 0 IREF OUT DUMP TEST CLK"
for {set unit 17} {$unit >= 0} {incr unit -1} { append ports " U$unit" }
for {set bit 3} {$bit >= 0} {incr bit -1} { append ports " B$bit" }
for {set branch 21} {$branch >= 0} {incr branch -1} { append ports " T$branch" }
lappend lines "" "XDUT $ports idac_core" "" ".end"

set deck [file join $dir core_dc.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

# ngspice session
set spice [open "|ngspice -p $deck 2>@1" r+]
fconfigure $spice -buffering line
set log [open [file join $dir core_dc.log] w]

# Sends commands and waits for them; returns 0 when ngspice reported an error or an aborted analysis.
proc spice_ok {commands} {
    global spice log
    foreach command [split $commands \n] {
        set command [string trim $command]
        if {$command ne ""} { puts $spice $command }
    }
    puts $spice "echo @@done"
    set output {}
    while {[gets $spice line] >= 0} {
        puts $log $line
        if {[string match *@@done* $line] && ![string match *echo* $line]} {
            break
        }
        lappend output $line
    }
    if {[eof $spice]} { fail "ngspice ended early; see core_dc.log" }
    foreach line $output {
        if {[regexp {^\s*(Error|ERROR)\b} $line] || [regexp -nocase {aborted|timestep too small} $line]} {
            return 0
        }
    }
    return 1
}

proc spice {commands} {
    if {![spice_ok $commands]} { fail "ngspice reported an error; see core_dc.log" }
}

proc finish {} {
    global spice log
    spice "rusage all"
    puts $spice quit
    catch {close $spice}
    close $log
}

# rows of a wrdata file, time first
proc read_table {path} {
    if {![file exists $path]} { fail "no data in $path" }
    set handle [open $path]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $handle
    return $rows
}

# the vectors every transient keeps, and their columns in a row read at a state's end
set gates {}
for {set branch 0} {$branch < 22} {incr branch} { lappend gates "v(xdut.xslice$branch.xdrv_gon)" }
set vectors [concat {i(vom) v(out) i(vht) i(viref) v(clk)} $gates]
set column [dict create out_current 0 out_level 1 test_current 2 reference_current 3 clock 4 gates 5]

# The supply that the lines swing to follows VD.
set line_high $::env(SIGNOFF_VDDD)

proc pwl_text {points} {
    set text {}
    foreach {time level} $points { append text [format " %.9e %.6g" $time $level] }
    return "\[$text \]"
}

# A transient from the given waveforms: the clock's and each line's points in time and supply
# fractions. Returns the rows of every time point, time first, then the vectors.
proc transient {name clock waveforms stop step print} {
    global dir line_names line_high vectors
    set commands {}
    foreach source [concat ck $line_names] points [concat [list $clock] $waveforms] {
        set scaled {}
        foreach {time level} $points { lappend scaled $time [expr {$level * $line_high}] }
        lappend commands "alter @v[string tolower $source]\[pwl\] = [pwl_text $scaled]"
    }
    set path [file join $dir $name.txt]
    file delete $path
    if {![spice_ok "[join $commands \n]\ntran [format %.9e $print] [format %.9e $stop] 0 [format %.9e $step]\nwrdata $path $vectors"]} {
        return -code error "the transient $name failed; see core_dc.log"
    }
    set rows [read_table $path]
    if {[llength $rows] < 10} { fail "$path holds [llength $rows] points" }
    return $rows
}

# Code loading. A clocked state's lines move with the rising edge of CLK at the bench's source
# and are taken on the falling edge 1.8 ns later, the register's capture; a state without a clock
# edge moves its lines at once (the test selects, which no register holds). Every state is read
# at the end of its hold, when OUT and the cascode bias have settled to the DC solution (design
# notes, Codes loaded through the falling-edge register).
set clock_edge 0.3e-9
set clock_high 1.5e-9
set code_hold 1e-6
set select_hold 50e-9
# The first state of a run may flip many switches against the operating point's guess, so it
# gets a longer hold.
set first_hold 5e-6
# largest time step, so that a hold takes few points
set step_limit 1e-6
set loading_chgtol 1e-12

# Line levels (fractions of the supply, in line_names order) for a code with the given ranks, and
# for test mode with one branch selected (22 for none).
proc code_levels {ranks code} {
    set levels {}
    for {set branch 0} {$branch < 22} {incr branch} { lappend levels [::idac::switched $ranks $code $branch] }
    return [concat $levels [lrepeat 22 0]]
}

proc select_levels {selected} {
    set levels [lrepeat 22 0]
    for {set branch 0} {$branch < 22} {incr branch} { lappend levels [expr {$branch == $selected}] }
    return $levels
}

# Runs a list of states, each {levels clocked}, in one transient. The first state must be
# clocked, so the drivers start from a captured code. Checks every switch to OUT at the end of
# each state and returns the rows read there.
proc run_states {name states} {
    global clock_edge clock_high code_hold select_hold first_hold step_limit line_names column
    set count [llength $line_names]
    lassign [lindex $states 0] levels clocked
    if {!$clocked} { fail "$name: the first state has no clock edge" }
    set clock [list 0 1 $clock_high 1 [expr {$clock_high + $clock_edge}] 0]
    set waveforms [lmap level $levels {list 0 $level}]
    set time [expr {$clock_high + $clock_edge + $first_hold}]
    set reads [list $time]
    set previous $levels
    foreach state [lrange $states 1 end] {
        lassign $state levels clocked
        for {set index 0} {$index < $count} {incr index} {
            set old [lindex $previous $index]
            set new [lindex $levels $index]
            if {$new != $old} {
                lset waveforms $index [concat [lindex $waveforms $index] $time $old [expr {$time + $clock_edge}] $new]
            }
        }
        if {$clocked} {
            set fall [expr {$time + $clock_edge + $clock_high}]
            lappend clock $time 0 [expr {$time + $clock_edge}] 1 $fall 1 [expr {$fall + $clock_edge}] 0
            set time [expr {$fall + $clock_edge + $code_hold}]
        } else {
            set time [expr {$time + $clock_edge + $select_hold}]
        }
        lappend reads $time
        set previous $levels
    }

    # The charge tolerance is raised for the loading, so the edges take few points, and the
    # readings come at the end of holds where nothing moves. Large steps over an edge can resolve
    # a latch the wrong way or stall the first capture, so a run that fails or leaves a switch in
    # the wrong state is run again at 1e-13 and then at ngspice's default.
    foreach tolerance [list $::loading_chgtol 1e-13 1e-14] {
        spice "option chgtol=$tolerance"
        set failed [catch {transient $name $clock $waveforms $time $step_limit 1e-9} rows]
        spice "option chgtol=1e-14"
        if {$failed} {
            set result $rows
            puts $::log "$name at chgtol $tolerance: $result"
            continue
        }
        lassign [read_states $name $rows $reads $states] result read
        if {$result eq ""} { return $read }
        puts $::log "$name at chgtol $tolerance: $result"
    }
    fail "$name: $result"
}

# Each state's row, interpolated at its read time, with its switches checked; returns the first
# problem (empty if none) and the rows.
proc read_states {name rows reads states} {
    set result {}
    set index 1
    foreach read $reads state $states {
        while {$index < [llength $rows] - 1 && [lindex $rows $index 0] < $read} { incr index }
        set before [lindex $rows [expr {$index - 1}]]
        set after [lindex $rows $index]
        set span [expr {[lindex $after 0] - [lindex $before 0]}]
        set weight [expr {$span > 0 ? ($read - [lindex $before 0]) / $span : 1.0}]
        # The last point may fall short of the stop time by rounding.
        if {$weight > 1 && $read - [lindex $after 0] < 1e-12} { set weight 1.0 }
        if {$weight < 0 || $weight > 1} { fail "$name: no time point around [format %.4g $read] s" }
        set row {}
        foreach low [lrange $before 1 end] high [lrange $after 1 end] {
            lappend row [expr {$low + $weight * ($high - $low)}]
        }
        set problem [check_switches [lindex $state 0] [lrange $row [dict get $::column gates] end]]
        if {$problem ne ""} { return [list "state [llength $result], $problem" {}] }
        lappend result $row
    }
    return [list {} $result]
}

# A switch to OUT must be on exactly where its line was high at the last capture.
proc check_switches {levels gates} {
    for {set branch 0} {$branch < 22} {incr branch} {
        set on [expr {[lindex $gates $branch] < 0.3 * $::line_high}]
        if {$on != [lindex $levels $branch]} {
            return "branch $branch switch [expr {$on ? {on} : {off}}], meant otherwise"
        }
    }
    return {}
}

proc column_of {rows name} {
    set index [dict get $::column $name]
    return [lmap row $rows {lindex $row $index}]
}

# at the end of its hold, when OUT and the cascode bias have settled to the DC solution (design
# notes, Codes loaded through the falling-edge register).# Test-mode readings: TEST current with each branch selected, then with none (code 22). One
# clock edge dumps every branch, and the selects move without one.
proc test_readings {} {
    set states [list [list [select_levels 22] 1]]
    for {set branch 0} {$branch < 22} {incr branch} { lappend states [list [select_levels $branch] 0] }
    set rows [run_states test $states]
    set ::last_rows $rows
    set readings [column_of [lrange $rows 1 end] test_current]
    lappend readings [lindex [column_of $rows test_current] 0]
    return $readings
}

spice "set num_threads=1\nset wr_singlescale\nunset wr_vecnames\noption noinit"
spice "save [join $vectors]"

# Test-mode readings at 25 C and 1.2 V with the tester's error on every reading, none included,
# seeded from the run's sample (a run without a sample takes seed 0), then the selection. The
# readings go to part.meas in the tester's format; the choice also holds the readings without
# the error. Leaves the session at 25 C and 1.2 V.
proc select_at_test {} {
    global dir
    set test_temp 25
    set test_vdd 1.2
    spice "option temp=$test_temp\nalter va dc=$test_vdd\nalter vd dc=$test_vdd"
    set ::line_high $test_vdd
    set raw [test_readings]

    set seed 0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} { set seed $::env(SIGNOFF_SEED) }
    if {[catch {::idac::reading_errors [llength $raw] $::idac::reading_rms $seed} errors]} { fail $errors }
    set readings [lmap reading $raw error $errors {expr {$reading + $error}}]
    set square 0.0
    foreach error $errors { set square [expr {$square + $error ** 2}] }

    set names [concat [branch_names] none]
    set handle [open [file join $dir part.meas] w]
    puts $handle "# TEST readings at $test_temp C and $test_vdd V, amperes, with a\
        [format %g [expr {1e9 * $::idac::reading_rms}]] nA rms tester error from seed $seed"
    foreach name $names reading $readings { puts $handle "$name $reading" }
    close $handle

    if {[catch {::idac::read_measurement [file join $dir part.meas]} part]} { fail $part }
    set choice [::idac::select $part]
    dict set choice error_rms [expr {sqrt($square / [llength $errors])}]
    dict set choice readings $raw
    return $choice
}

# branch names of the measurement file: the units, then the binary bits
proc branch_names {} {
    set names {}
    for {set unit 0} {$unit < 18} {incr unit} { lappend names u$unit }
    for {set bit 0} {$bit < 4} {incr bit} { lappend names b$bit }
    return $names
}

# Moves the session to the corner's temperature and supplies.
proc at_corner {} {
    spice "option temp=$::env(SIGNOFF_TEMP)
alter va dc=$::env(SIGNOFF_VDD)
alter vd dc=$::env(SIGNOFF_VDDD)"
    set ::line_high $::env(SIGNOFF_VDDD)
}

# TEST readings at the corner, without the tester's error, after select_at_test; at 25 C and
# 1.2 V on both supplies the selection's own readings serve. Leaves the session at the corner.
proc corner_readings {choice} {
    at_corner
    if {$::env(SIGNOFF_TEMP) == 25 && $::env(SIGNOFF_VDD) == 1.2 && $::env(SIGNOFF_VDDD) == 1.2} {
        return [dict get $choice readings]
    }
    return [test_readings]
}

# Code sweeps in one transient, each {kind ranks}: a binary sweep (every unit off, the bits
# clocked in Gray order so one line changes a step) or a thermometer sweep (the bits off). Returns
# each sweep's currents in code order; the rows of the last sweep stay in last_rows.
proc code_sweeps {name sweeps} {
    set thermometer {}
    for {set index 0} {$index < 16} {incr index} { lappend thermometer [expr {16 * $index}] }
    set states {}
    foreach {kind ranks} $sweeps {
        set codes [expr {$kind eq "binary" ? [::idac::gray_codes 16] : $thermometer}]
        foreach code $codes { lappend states [list [code_levels $ranks $code] 1] }
    }
    set rows [run_states $name $states]
    set result {}
    set first 0
    foreach {kind ranks} $sweeps {
        set ::last_rows [lrange $rows $first [expr {$first + 15}]]
        set currents [column_of $::last_rows out_current]
        lappend result [expr {$kind eq "binary" ? [::idac::from_gray $currents] : $currents}]
        incr first 16
    }
    return $result
}

# Current at the IREF pin from the bench's reference, at the end of the last run.
proc reference_current {} {
    if {![info exists ::last_rows]} { fail "no run to read the reference current from" }
    return [lindex [column_of $::last_rows reference_current] end]
}

# Full-scale step up and back into the load, for the model: the ranks' code 255 moves in while
# CLK is high and reaches OUT on the falling edges at 20 and 100 ns, after a falling edge at 1 ns
# takes code 0. Writes time, v(out) and v(clk) to path.
proc step_response {ranks path} {
    global line_names spice
    set clock {0 1 1e-9 1 1.1e-9 0 2e-9 0 2.1e-9 1 20e-9 1 20.1e-9 0 80e-9 0 80.1e-9 1 100e-9 1 100.1e-9 0}
    set waveforms {}
    foreach level [code_levels $ranks 255] {
        lappend waveforms [list 0 0 5e-9 0 5.1e-9 $level 85e-9 $level 85.1e-9 0]
    }
    if {[catch {transient step $clock $waveforms 160e-9 0.1e-9 0.1e-9} rows]} { fail $rows }
    set handle [open $path w]
    foreach row $rows {
        puts $handle "[lindex $row 0] [lindex $row [expr {1 + [dict get $::column out_level]}]]\
            [lindex $row [expr {1 + [dict get $::column clock]}]]"
    }
    close $handle
}
