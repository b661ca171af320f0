source [file join [file dirname [file normalize [info script]]] common.tcl]

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / [llength $values])}
}

# seeds
test reading-error-1.1 {same seed gives the same errors} -body {
    expr {[::idac::reading_errors 23 5e-9 7] eq [::idac::reading_errors 23 5e-9 7]}
} -result 1

test reading-error-1.2 {different seeds give different errors} -body {
    set first [::idac::reading_errors 23 5e-9 7]
    set second [::idac::reading_errors 23 5e-9 8]
    set differing 0
    foreach a $first b $second {
        if {$a != $b} {
            incr differing
        }
    }
    set differing
} -result 23

test reading-error-1.3 {a longer list begins with the shorter one} -body {
    expr {[lrange [::idac::reading_errors 24 5e-9 3] 0 22]
        eq [::idac::reading_errors 23 5e-9 3]}
} -result 1

test reading-error-1.4 {errors leave rand alone} -body {
    expr {srand(11)}
    set expected [expr {rand()}]
    expr {srand(11)}
    ::idac::reading_errors 5 5e-9 1
    expr {rand() == $expected}
} -result 1

# size
test reading-error-2.1 {sample rms of many draws near the rms asked} -body {
    set errors [::idac::reading_errors 20000 5e-9 1]
    list [llength $errors] [near [rms $errors] 5e-9 0.1e-9]
} -result {20000 1}

test reading-error-2.2 {mean of many draws near zero} -body {
    set errors [::idac::reading_errors 20000 5e-9 2]
    near [expr {[tcl::mathop::+ {*}$errors] / 20000}] 0 0.1e-9
} -result 1

test reading-error-2.3 {zero rms leaves readings unchanged} -body {
    set readings {4.03e-06 2.5e-07 1.89e-09}
    set errors [::idac::reading_errors 3 0 5]
    near_lists [lmap reading $readings error $errors {expr {$reading + $error}}] $readings 0
} -result 1

test reading-error-2.4 {no errors asked} -body {
    ::idac::reading_errors 0 5e-9 1
} -result {}

# bad arguments
test reading-error-3.1 {negative rms} -body {
    ::idac::reading_errors 3 -5e-9 1
} -returnCodes error -result {reading error: rms must be a finite number of at least 0, got "-5e-9"}

test reading-error-3.2 {rms not a number} -body {
    ::idac::reading_errors 3 5nA 1
} -returnCodes error -result {reading error: rms must be a finite number of at least 0, got "5nA"}

test reading-error-3.3 {infinite rms} -body {
    ::idac::reading_errors 3 Inf 1
} -returnCodes error -match glob -result {reading error: rms must be a finite number*}

test reading-error-3.4 {seed not an integer} -body {
    ::idac::reading_errors 3 5e-9 1.5
} -returnCodes error -result {reading error: seed must be an integer from 0 to 2**64-1, got "1.5"}

test reading-error-3.5 {negative seed} -body {
    ::idac::reading_errors 3 5e-9 -1
} -returnCodes error -result {reading error: seed must be an integer from 0 to 2**64-1, got "-1"}

test reading-error-3.6 {empty seed} -body {
    ::idac::reading_errors 3 5e-9 {}
} -returnCodes error -result {reading error: seed must be an integer from 0 to 2**64-1, got ""}

test reading-error-3.7 {bad count} -body {
    ::idac::reading_errors -1 5e-9 1
} -returnCodes error -match glob -result {error count: expected an integer of at least 0*}

test reading-error-3.8 {error code} -body {
    catch {::idac::reading_errors 3 -1 1} message options
    dict get $options -errorcode
} -result {IDAC VALUE}

cleanupTests
