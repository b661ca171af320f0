package ifneeded idac::tester 1.0 [list source [file join $dir idac_tester.tcl]]
