# Model records outside CI: tclsh model/records.tcl OUTPUT [SEEDS]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh model/records.tcl OUTPUT \[SEEDS\]"
    exit 1
}
lassign $argv output seeds
if {$seeds eq ""} { set seeds 200 }
cd [file normalize [file join [file dirname [info script]] ..]]
source tester/idac_tester.tcl
source model/measure.tcl

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

if {![string is entier -strict $seeds] || $seeds < 2} { fail "SEEDS must be an integer of at least 2" }
set model build/model/run.vvp
if {![file exists $model]} { fail "no $model; run make first" }
set work build/records
file mkdir $work

proc sim {bench corner args} {
    puts "records: signoff sim signoff/idac.toml $bench --corner $corner $args"
    if {[catch {exec signoff sim signoff/idac.toml $bench --corner $corner {*}$args 2>@1} text]} {
        fail "signoff sim $bench at $corner failed:\n$text"
    }
}

proc read_file {path} {
    if {![file exists $path]} { fail "no $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# name value pairs of a parameter file
proc parameters {path} {
    set result {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(\w+)\s+(\S+)} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

proc run_model {parameters ranks codes name} {
    global model work
    set text {}
    dict for {key value} $parameters { append text "$key $value\n" }
    write_file $work/$name.params $text
    write_file $work/$name.stream [::idac::stream $ranks]
    write_file $work/$name.codes [join $codes \n]
    if {[catch {exec vvp -n $model +model_parameters=$work/$name.params +stream=$work/$name.stream \
            +codes=$work/$name.codes +samples=$work/$name.samples} message]} {
        fail "model run $name: $message"
    }
    set samples {}
    foreach line [split [string trim [read_file $work/$name.samples]] \n] { lappend samples [lindex $line 1] }
    if {[llength $samples] != [llength $codes]} { fail "model run $name gave [llength $samples] samples" }
    return $samples
}

proc percentile {values fraction} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {min([llength $sorted] - 1, int(ceil($fraction * [llength $sorted])) - 1)}]
}

set ramp {}
for {set code 0} {$code < 256} {incr code} { lappend ramp $code }
set short_points 1024
set short_cycles 41
set long_points 16384
set long_cycles 653

# parameters of the nominal part at each corner, from the model bench
set corners {tt slow fast}
foreach corner $corners {
    sim model $corner --samples 0
    set run build/signoff/idac.sim.model/spec/model/$corner
    file copy -force $run/model.params $work/nominal_$corner.params
    file copy -force $run/command.log $work/nominal_$corner.log
    set nominal($corner) [parameters $work/nominal_$corner.params]
    set ranks [string trim [read_file $run/model.ranks]]
    set nominal_ranks($corner) $ranks
}

# full-length spectra of the nominal part
foreach corner $corners {
    set samples [run_model $nominal($corner) $nominal_ranks($corner) [::idac::sine_codes $long_points $long_cycles] long_$corner]
    set long($corner) [::idac::spectrum $samples $long_cycles]
    set levels {}
    set mean [expr {[tcl::mathop::+ {*}$samples] / $long_points}]
    set bins [::math::fourier::dft [lmap sample $samples {expr {$sample - $mean}}]]
    lassign [lindex $bins $long_cycles] real imaginary
    set signal [expr {$real ** 2 + $imaginary ** 2}]
    set handle [open $work/spectrum_$corner.txt w]
    for {set bin 1} {$bin < $long_points / 2} {incr bin} {
        lassign [lindex $bins $bin] real imaginary
        set power [expr {max($real ** 2 + $imaginary ** 2, $signal * 1e-20)}]
        puts $handle [format "%.6f %.3f" [expr {25.0 * $bin / $long_points}] [expr {10 * log10($power / $signal)}]]
    }
    close $handle
}

# INL, DNL and SFDR over the seeds at tt: the selection and branch currents of each seed with the
# nominal part's other parameters
sim model_part tt --samples $seeds -j 3
set runs [glob -nocomplain build/signoff/idac.sim.model_part/spec/model_part/tt_sample_*]
if {[llength $runs] != $seeds} { fail "model_part gave [llength $runs] runs, not $seeds" }
foreach run $runs {
    set part [dict merge $nominal(tt) [parameters $run/model.part]]
    set ranks [string trim [read_file $run/model.ranks]]
    set samples [run_model $part $ranks [concat $ramp [::idac::sine_codes $short_points $short_cycles]] seed]
    set linearity [::idac::linearity [lrange $samples 0 255]]
    lappend inl_values [dict get $linearity inl]
    lappend dnl_values [dict get $linearity dnl]
    lappend sfdr_values [dict get [::idac::spectrum [lrange $samples 256 end] $short_cycles] sfdr]
    set reset_samples [run_model $part [::idac::reset_ranks 18 15] $ramp reset]
    lappend reset_values [dict get [::idac::linearity $reset_samples] inl]
}
write_file $work/inl_tt.txt [join $inl_values \n]

# record
set handle [open $output w]
puts $handle "# Model records"
puts $handle ""
puts $handle "Generated by model/records.tcl (`make model-records`) with the real-number model (model/idac_model.sv) in Icarus. Its parameters come from `signoff sim signoff/idac.toml model --corner C --samples 0` (nominal devices) at each corner, and from `signoff sim signoff/idac.toml model_part --corner tt --samples $seeds` for the seeds, which gives each seed's selection and branch currents read at TEST. A seed takes its other parameters (output conductances, load, tau and delay) from the nominal part at tt."
puts $handle ""
puts $handle "## Spectrum of the nominal part"
puts $handle ""
puts $handle "A full-scale sine of $long_cycles cycles in $long_points samples at 25 MS/s ([format %.4f [expr {25.0 * $long_cycles / $long_points}]] MHz), through the order that the selection chose for the nominal part."
puts $handle ""
puts $handle "| corner | SFDR (dBc) | SNDR (dB) | largest spur (MHz) |"
puts $handle "|---|---|---|---|"
foreach corner $corners {
    puts $handle "| $corner | [format %.2f [dict get $long($corner) sfdr]] | [format %.2f [dict get $long($corner) sndr]] | [format %.3f [expr {25.0 * [dict get $long($corner) spur_bin] / $long_points}]] |"
}
puts $handle ""
puts $handle "## INL over $seeds seeds at tt"
puts $handle ""
puts $handle "The order is selected from each seed's readings at 25 C and 1.2 V with the 5 nA rms reading error, as the linearity bench selects it. SFDR is for $short_cycles cycles in $short_points samples, as in CI."
puts $handle ""
puts $handle "| figure | median | 90th percentile | worst | above 0.5 |"
puts $handle "|---|---|---|---|---|"
foreach {label values limit} [list "INL after selection (LSB)" $inl_values 0.5 "DNL after selection (LSB)" $dnl_values 0.5 \
        "INL in the reset order (LSB)" $reset_values 0.5] {
    set above [llength [lmap value $values {if {$value > $limit} {set value} else continue}]]
    puts $handle "| $label | [format %.3f [percentile $values 0.5]] | [format %.3f [percentile $values 0.9]] | [format %.3f [tcl::mathfunc::max {*}$values]] | $above |"
}
set improvement [lmap before $reset_values after $inl_values {expr {$before / $after}}]
puts $handle "| INL improvement (x) | [format %.2f [percentile $improvement 0.5]] | | [format %.2f [tcl::mathfunc::min {*}$improvement]] (least) | |"
puts $handle "| SFDR (dBc) | [format %.2f [percentile $sfdr_values 0.5]] | | [format %.2f [tcl::mathfunc::min {*}$sfdr_values]] | |"
close $handle
puts "records: wrote $output"
