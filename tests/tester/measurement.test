source [file join [file dirname [file normalize [info script]]] common.tcl]

# readings less none
test measurement-1.1 {branch currents are readings less the none reading} -body {
    set measurement [::idac::read_measurement [case six_of_eight_b.meas] 8 2]
    list [near_lists [dict get $measurement units] {
            9.8978e-07 9.8487e-07 9.9980e-07 9.8285e-07
            9.6113e-07 9.9546e-07 1.0314e-06 1.0151e-06} 1e-18] \
        [near_lists [dict get $measurement bits] {2.4642e-07 4.9848e-07} 1e-18] \
        [dict get $measurement none]
} -result {1 1 6e-10}

test measurement-1.2 {comments, blank lines and line order are ignored} -body {
    set measurement [::idac::read_measurement [case six_of_eight_a.meas] 8 2]
    list [llength [dict get $measurement units]] \
        [near [lindex [dict get $measurement bits] 1] [expr {4.9645e-07 - 1.36e-09}] 1e-18]
} -result {8 1}

test measurement-1.3 {full-size part} -body {
    set measurement [::idac::read_measurement [case part_typical.meas]]
    list [llength [dict get $measurement units]] [llength [dict get $measurement bits]]
} -result {18 4}

# bad files
test measurement-2.1 {missing file} -body {
    ::idac::read_measurement [case absent.meas] 8 2
} -returnCodes error -match glob -result {*absent.meas: cannot open: no such file*}

test measurement-2.2 {non-numeric value} -body {
    ::idac::read_measurement [case garbled_value.meas] 8 2
} -returnCodes error -match glob -result {*garbled_value.meas:4: reading of u3 is not a number*}

test measurement-2.3 {line with a name only} -body {
    ::idac::read_measurement [case garbled_short.meas] 8 2
} -returnCodes error -match glob -result {*garbled_short.meas:6: expected NAME VALUE*}

test measurement-2.4 {line with an extra field} -body {
    ::idac::read_measurement [case garbled_extra.meas] 8 2
} -returnCodes error -match glob -result {*garbled_extra.meas:3: expected NAME VALUE*}

test measurement-2.5 {negative reading} -body {
    ::idac::read_measurement [case garbled_negative.meas] 8 2
} -returnCodes error -match glob -result {*garbled_negative.meas:10: reading of b1 is negative*}

test measurement-2.6 {duplicated branch} -body {
    ::idac::read_measurement [case garbled_duplicate.meas] 8 2
} -returnCodes error -match glob -result {*garbled_duplicate.meas:10: second reading of u2 (first on line 3)}

test measurement-2.7 {missing unit} -body {
    ::idac::read_measurement [case garbled_missing_unit.meas] 8 2
} -returnCodes error -match glob -result {*garbled_missing_unit.meas:10: end of file without a reading of u6}

test measurement-2.8 {missing none reading} -body {
    ::idac::read_measurement [case garbled_missing_none.meas] 8 2
} -returnCodes error -match glob -result {*garbled_missing_none.meas:10: end of file without a reading of none}

test measurement-2.9 {unknown name} -body {
    ::idac::read_measurement [case garbled_unknown.meas] 8 2
} -returnCodes error -match glob -result {*garbled_unknown.meas:5: unknown branch "unit4"}

test measurement-2.10 {unit beyond the array} -body {
    ::idac::read_measurement [case six_of_eight_b.meas] 6 2
} -returnCodes error -match glob -result {*six_of_eight_b.meas:7: u6 is out of range (u0 to u5)}

test measurement-2.11 {bit beyond the binary section} -body {
    ::idac::read_measurement [case six_of_eight_c.meas] 8 2
} -returnCodes error -match glob -result {*six_of_eight_c.meas:11: b2 is out of range (b0 to b1)}

test measurement-2.12 {error code names file and line} -body {
    catch {::idac::read_measurement [case garbled_short.meas] 8 2} message options
    lrange [dict get $options -errorcode] 0 1
} -result {IDAC MEASUREMENT}

test measurement-2.13 {not-a-number reading} -setup {
    set path [makeFile "u0 1e-6\nb0 2.5e-7\nnone NaN" nan.meas]
} -body {
    ::idac::read_measurement $path 1 1
} -cleanup {
    removeFile nan.meas
} -returnCodes error -match glob -result {*nan.meas:3: reading of none is not a number*}

test measurement-2.14 {none reading a little below zero} -setup {
    set path [makeFile "u0 1e-6\nb0 2.5e-7\nnone -2.4e-8" low_none.meas]
} -body {
    set measurement [::idac::read_measurement $path 1 1]
    list [dict get $measurement none] [near [lindex [dict get $measurement units] 0] 1.024e-6 1e-18]
} -cleanup {
    removeFile low_none.meas
} -result {-2.4e-8 1}

test measurement-2.15 {none reading below five times the tester's error} -setup {
    set path [makeFile "u0 1e-6\nb0 2.5e-7\nnone -2.6e-8" far_none.meas]
} -body {
    ::idac::read_measurement $path 1 1
} -cleanup {
    removeFile far_none.meas
} -returnCodes error -match glob -result {*far_none.meas:3: reading of none is below -25 nA, five times the tester's error: -2.6e-8}

test measurement-3.1 {folder instead of a file} -body {
    ::idac::read_measurement $caseDirectory
} -returnCodes error -match glob -result {*tester: is a directory, not a measurement file}

test measurement-3.2 {empty file} -body {
    ::idac::read_measurement [case reject_empty.meas]
} -returnCodes error -match glob -result {*reject_empty.meas: holds no readings}

test measurement-3.3 {file of comments only} -setup {
    set path [makeFile "# TEST readings\n\n# none selected" comments.meas]
} -body {
    ::idac::read_measurement $path 1 1
} -cleanup {
    removeFile comments.meas
} -returnCodes error -match glob -result {*comments.meas: holds no readings}

test measurement-3.4 {reading ceiling, either side} -setup {
    set inside [makeFile "u0 1e-3\nb0 2.5e-7\nnone 0" inside.meas]
    set outside [makeFile "u0 1.0001e-3\nb0 2.5e-7\nnone 0" outside.meas]
} -body {
    list [lindex [dict get [::idac::read_measurement $inside 1 1] units] 0] \
        [catch {::idac::read_measurement $outside 1 1} message] $message
} -cleanup {
    removeFile inside.meas
    removeFile outside.meas
} -match glob -result {0.001 1 {*outside.meas:1: reading of u0 is 1.0001e-3 A, above 1 mA, *}}

test measurement-3.5 {none reading above the ceiling} -setup {
    set path [makeFile "u0 4e-6\nb0 2.5e-7\nnone 2" none_ampere.meas]
} -body {
    ::idac::read_measurement $path 1 1
} -cleanup {
    removeFile none_ampere.meas
} -returnCodes error -match glob -result {*none_ampere.meas:3: reading of none is 2 A, above 1 mA, *}

test measurement-3.6 {1e308 and 1e999} -body {
    list [catch {::idac::read_measurement [case reject_1e308.meas]} first] \
        [string match {*:6: reading of u4 is 1e308 A, above 1 mA*} $first] \
        [catch {::idac::read_measurement [case reject_1e999.meas]} second] \
        [string match {*:6: reading of u4 is 1e999 A, above 1 mA*} $second]
} -result {1 1 1 1}

test measurement-3.7 {every reading zero} -body {
    ::idac::read_measurement [case reject_all_zero.meas]
} -returnCodes error -match glob -result {*reject_all_zero.meas:26: every reading is 0 A, so the meter read no current}

test measurement-3.8 {a dead branch may read a little below zero} -setup {
    set path [makeFile "u0 -2.4e-8\nb0 2.5e-7\nnone 1e-9" dead.meas]
} -body {
    near [lindex [dict get [::idac::read_measurement $path 1 1] units] 0] -2.5e-8 1e-18
} -cleanup {
    removeFile dead.meas
} -result 1

test measurement-3.9 {CRLF, byte-order mark and tabs read as the plain file} -body {
    set plain [::idac::read_measurement [case part_typical.meas]]
    lmap name {accept_crlf.meas accept_bom.meas accept_tabs.meas} {
        expr {[::idac::read_measurement [case $name]] eq $plain}
    }
} -result {1 1 1}

test measurement-3.10 {a byte-order mark inside a name is not stripped} -setup {
    set path [makeFile "u0 4e-6\nb\uFEFF0 2.5e-7\nnone 0" inner_mark.meas]
} -body {
    ::idac::read_measurement $path 1 1
} -cleanup {
    removeFile inner_mark.meas
} -returnCodes error -match glob -result {*inner_mark.meas:2: expected NAME VALUE*}

test measurement-3.11 {comma decimals} -body {
    ::idac::read_measurement [case reject_comma.meas]
} -returnCodes error -match glob -result {*reject_comma.meas:2: reading of u0 is not a number: "3,96908e-06"}

test measurement-3.12 {inf} -body {
    ::idac::read_measurement [case reject_inf.meas]
} -returnCodes error -match glob -result {*reject_inf.meas:6: reading of u4 is not a number: "inf"}

test measurement-3.13 {missing and extra units, duplicates} -body {
    lmap name {reject_missing_unit.meas reject_extra_unit.meas reject_duplicate.meas} {
        catch {::idac::read_measurement [case $name]} message
        lindex [split $message :] 1
    }
} -result {25 20 20}

cleanupTests
