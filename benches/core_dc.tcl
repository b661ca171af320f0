# idac core at DC in one ngspice session: deck, pipe, sweeps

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

# deck
set lines [list "* idac core at dc" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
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
    "* bench controls: code, test select, test mode, ranks" \
    "VMSB MSB 0 0" \
    "VLSB LSB 0 0" \
    "VTSEL TSEL 0 22" \
    "VMODE MODE 0 0"]
# Ranks come from VR sources, or with unit_ranks set from the unit swept by VUNIT: that unit
# gets rank 7 and the others fill ranks 0 to 6 and 8 to 14 in index order.
lappend lines "VUNIT UNIT 0 0"
for {set unit 0} {$unit < 18} {incr unit} {
    if {[info exists unit_ranks]} {
        set place "($unit - (v(UNIT) < $unit - 0.5))"
        lappend lines "BR$unit R$unit 0 V = abs(v(UNIT) - $unit) < 0.5 ? 7 : ($place < 6.5 ? $place : ($place < 13.5 ? $place + 1 : 15))"
    } else {
        lappend lines "VR$unit R$unit 0 [expr {$unit < 15 ? $unit : 15}]"
    }
}

# Hold CLK low through every sweep, so each driver latch is transparent. With step_response
# set, a transient also gets a clock and a full-scale step up and back: the code changes while
# CLK is high and reaches OUT on the falling edges at 20 and 100 ns. Thermometer level 15 turns on
# ranks 0 to 14 and Gray index 10 every bit, which is code 255.
if {[info exists step_response]} {
    set lines [lreplace $lines [lsearch $lines "VMSB *"] [lsearch $lines "VLSB *"] \
        "VMSB MSB 0 DC 0 PWL(0 0 5n 0 5.1n 15 85n 15 85.1n 0)" \
        "VLSB LSB 0 DC 0 PWL(0 0 5n 0 5.1n 10 85n 10 85.1n 0)"]
    lappend lines "" "VCK CKS 0 DC 0 PULSE(0 \{vddd\} 0 0.1n 0.1n 19.9n 80n)" "RCK CKS CLK 50" ""
} else {
    lappend lines "" "VCK CKS 0 0" "RCK CKS CLK 50" ""
}

# Two sweeps: the thermometer codes (MSB) with the bits off, and the binary codes (LSB) in
# Gray order with every unit off, so one line changes a step and fewer points need gmin stepping.
for {set bit 0} {$bit < 4} {incr bit} {
    set this "(floor(v(LSB) / [expr {1 << $bit}] + 0.001) - 2 * floor(v(LSB) / [expr {2 << $bit}] + 0.001))"
    set next "(floor(v(LSB) / [expr {2 << $bit}] + 0.001) - 2 * floor(v(LSB) / [expr {4 << $bit}] + 0.001))"
    lappend lines "BG$bit G$bit 0 V = $this + $next - 2 * $this * $next"
}

# Line drive: level from the controls through 50 Ohm. Each line is static at every DC point,
# so no kit buffer; the transient benches keep theirs.
proc drive {line level} {
    lappend ::lines "B$line ${line}S 0 V = \{vddd\} * $level" "R$line ${line}S $line 50"
}
for {set unit 0} {$unit < 18} {incr unit} {
    drive U$unit "(1 - v(MODE)) * (v(MSB) > v(R$unit) + 0.5)"
}
for {set bit 0} {$bit < 4} {incr bit} {
    drive B$bit "(1 - v(MODE)) * (v(G$bit) > 0.5)"
}
# A select line is fully on at its own integer TSEL and off half a step away, so a sweep of
# TSEL in quarter steps moves one line by half a swing a step.
for {set branch 0} {$branch < 22} {incr branch} {
    drive T$branch "v(MODE) * max(0, 1 - 2 * abs(v(TSEL) - $branch))"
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

# A DC sweep that fails to converge at some point, or whose rows the accept command rejects, is
# run again from the other end, because the trouble is with the starting solution; the rows come
# back in rising order either way.
proc dc_sweep {source first last path vectors {inner {}} {step 1} {accept {}}} {
    set count [expr {int(round(($last - $first) / double($step))) + 1}]
    set block 1
    if {$inner ne ""} {
        set block [expr {[lindex $inner 2] - [lindex $inner 1] + 1}]
    }
    foreach range [list "$first $last $step" "$last $first -$step"] {
        if {$inner eq ""} {
            set sweep "dc $source $range"
        } else {
            set sweep "dc [lindex $inner 0] [lindex $inner 1] [lindex $inner 2] 1 $source $range"
        }
        if {[spice_ok "$sweep\nwrdata $path $vectors"]} {
            set rows [read_columns $path [expr {$count * $block}]]
            if {[lindex $range 2] < 0} {
                set reordered {}
                for {set start [expr {($count - 1) * $block}]} {$start >= 0} {incr start -$block} {
                    lappend reordered {*}[lrange $rows $start [expr {$start + $block - 1}]]
                }
                set rows $reordered
            }
            if {$accept eq ""} { return $rows }
            set problem [{*}$accept $rows]
            if {$problem eq ""} { return $rows }
            puts $::log "sweep of $source from [lindex $range 0]: $problem"
        }
    }
    if {[info exists problem]} { fail $problem }
    fail "the DC sweep of $source failed from both ends; see core_dc.log"
}

proc finish {} {
    global spice log
    puts $spice quit
    catch {close $spice}
    close $log
}

proc read_columns {path count} {
    if {![file exists $path]} { fail "no data in $path" }
    set handle [open $path]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        lappend rows [lrange [regexp -all -inline {\S+} $line] 1 end]
    }
    close $handle
    if {[llength $rows] != $count} { fail "$path holds [llength $rows] points, not $count" }
    return $rows
}

# Check the gates of the switches to OUT, so a sweep that settled in another state fails; returns
# the first wrong switch, or nothing.
proc check_states {ranks codes rows} {
    foreach row $rows code $codes {
        set gates [lrange $row 1 end]
        for {set branch 0} {$branch < 22} {incr branch} {
            set on [expr {[lindex $gates $branch] < 0.3 * $::env(SIGNOFF_VDDD)}]
            if {$on != [::idac::switched $ranks $code $branch]} {
                return "code $code: branch $branch switch [expr {$on ? {on} : {off}}], meant otherwise"
            }
        }
    }
    return {}
}

proc sweep {name source ranks codes} {
    global dir
    set commands {}
    for {set unit 0} {$unit < 18} {incr unit} {
        append commands "alter vr$unit dc=[lindex $ranks $unit]\n"
    }
    spice $commands
    set gates {}
    for {set branch 0} {$branch < 22} {incr branch} { lappend gates "v(xdut.xslice$branch.xdrv_gon)" }
    set rows [dc_sweep $source 0 15 [file join $dir $name.txt] "i(vom) $gates" {} 1 [list check_states $ranks $codes]]
    set currents {}
    foreach row $rows { lappend currents [lindex $row 0] }
    return $currents
}

# Test-mode readings: TEST current with each branch selected, then with none (code 22), read at
# the integer points of a quarter-step sweep.
proc test_readings {} {
    global dir
    spice "alter vmode dc=1"
    set readings {}
    set point 0
    foreach row [dc_sweep vtsel 0 22 [file join $dir test.txt] "v(tsel) i(vht)" {} 0.25] {
        if {$point % 4 == 0} {
            lassign $row select reading
            if {abs($select - $point / 4) > 1e-6} { fail "test sweep point $point at TSEL $select" }
            lappend readings $reading
        }
        incr point
    }
    spice "alter vmode dc=0"
    return $readings
}

spice "set num_threads=1\nset wr_singlescale\nunset wr_vecnames\noption noinit noopiter"

# Test-mode readings at 25 C and 1.2 V with the tester's error on every reading, none included,
# seeded from the run's sample (a run without a sample takes seed 0), then the selection. The
# readings go to part.meas in the tester's format; the choice also holds the readings without
# the error. Leaves the session at 25 C and 1.2 V.
proc select_at_test {} {
    global dir
    set test_temp 25
    set test_vdd 1.2
    spice "option temp=$test_temp\nalter va dc=$test_vdd\nalter vd dc=$test_vdd"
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

# The binary codes with every unit off, swept in Gray order so one line changes a step, and the
# thermometer codes with the bits off; the name prefixes the sweeps' data files.
proc binary_sweep {name ranks} {
    ::idac::from_gray [sweep $name vlsb $ranks [::idac::gray_codes 16]]
}

proc thermometer_sweep {name ranks} {
    set codes {}
    for {set index 0} {$index < 16} {incr index} { lappend codes [expr {16 * $index}] }
    return [sweep $name vmsb $ranks $codes]
}

# Current at the IREF pin from the bench's reference, at the session's temperature and supplies.
proc reference_current {} {
    global dir
    set path [file join $dir reference.txt]
    spice "op\nwrdata $path i(viref)"
    set rows [read_columns $path 1]
    return [lindex $rows 0 end]
}
