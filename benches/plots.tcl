# Datasheet plots: tclsh benches/plots.tcl LINEARITY_RUNS MODEL_RUN SPECTRUM OUTPUT_DIR
#   LINEARITY_RUNS  folder of a signoff run's linearity runs (CORNER_sample_N)
#   MODEL_RUN       one model bench run folder (step.txt, command.log)
#   SPECTRUM        a spectrum file of make model-records (MHz, dBc)

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh benches/plots.tcl LINEARITY_RUNS MODEL_RUN SPECTRUM OUTPUT_DIR"
    exit 1
}
lassign $argv linearity_runs model_run spectrum output
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester idac_tester.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed (Debian package gnuplot-nox)" }
set work [file join $root build plots]
file mkdir $work $output

proc read_rows {path} {
    if {![file exists $path]} { fail "no $path" }
    set handle [open $path]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $handle
    return $rows
}

proc figures {path} {
    set result {}
    foreach row [read_rows $path] {
        if {[llength $row] == 3 && [lindex $row 1] eq "=" && [string is double -strict [lindex $row 2]]} {
            dict set result [lindex $row 0] [lindex $row 2]
        }
    }
    return $result
}

proc figure {values name path} {
    if {![dict exists $values $name]} { fail "no $name in $path" }
    dict get $values $name
}

proc write_data {name lines} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc gnuplot {script} {
    set path [write_data plot.gp [list $script]]
    if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot: $message" }
}

set style {set terminal pngcairo size 720,420 font "sans,10"
set grid
set key top left}

# INL and DNL before and after selection, one seed at tt
set run [file join $linearity_runs tt_sample_1]
proc currents {path} { lmap row [read_rows $path] {lindex $row 1} }
set binary [::idac::from_gray [currents [file join $run binary.txt]]]
set before [::idac::linearity [::idac::superpose [currents [file join $run reset.txt]] $binary]]
set after [::idac::linearity [::idac::superpose [currents [file join $run selected.txt]] $binary]]
set lines {}
for {set code 0} {$code < 256} {incr code} {
    set dnl_before [expr {$code ? [lindex [dict get $before dnl_list] $code-1] : 0}]
    set dnl_after [expr {$code ? [lindex [dict get $after dnl_list] $code-1] : 0}]
    lappend lines "$code [lindex [dict get $before inl_list] $code] [lindex [dict get $after inl_list] $code] $dnl_before $dnl_after"
}
set data [write_data linearity.txt $lines]
gnuplot "$style
set output '[file join $output linearity_tt.png]'
set multiplot layout 2,1 title 'tt, seed 1, extracted array'
set xrange \[0:255\]
set ylabel 'INL (LSB)'
plot '$data' using 1:2 with lines title 'reset order', '' using 1:3 with lines lw 2 title 'selected order'
set xlabel 'code'
set ylabel 'DNL (LSB)'
plot '$data' using 1:4 with impulses title 'reset order', '' using 1:5 with impulses lw 2 title 'selected order'
unset multiplot"

# INL over the seeds at each corner
set corners {tt slow fast}
set lines {}
foreach corner $corners {
    set position [lsearch $corners $corner]
    set runs [glob -nocomplain -directory $linearity_runs ${corner}_sample_*]
    if {[llength $runs] == 0} { fail "no $corner runs in $linearity_runs" }
    foreach path $runs {
        set log [file join $path command.log]
        set values [figures $log]
        regexp {sample_(\d+)$} $path -> seed
        lappend lines "[expr {$position + 0.04 * ($seed - 10.5)}] [figure $values inl_reset_lsb $log] [figure $values inl_lsb $log]"
    }
}
set data [write_data seeds.txt $lines]
gnuplot "$style
set output '[file join $output inl_seeds.png]'
set title 'INL over 20 seeds, extracted array'
set xtics ('tt' 0, 'slow' 1, 'fast' 2)
set xrange \[-0.6:2.6\]
set yrange \[0:0.6\]
set ylabel 'INL (LSB)'
set key top right
plot '$data' using 1:2 with points pt 6 title 'reset order', '' using 1:3 with points pt 7 title 'selected order', 0.5 with lines dt 2 lc rgb 'black' title 'specification'"

# full-scale step into the row load, transistors against the model's first-order step
set log [file join $model_run command.log]
set values [figures $log]
set tau [figure $values tau_up_ns $log]
set delay [figure $values delay_ns $log]
set rows [read_rows [file join $model_run step.txt]]
set lines {}
foreach row $rows { lappend lines "[expr {1e9 * [lindex $row 0]}] [expr {1e3 * [lindex $row 1]}] [lindex $row 2]" }
set data [write_data step.txt $lines]
set high [expr {1e3 * [lindex [lindex $rows [lsearch -exact -index 0 -real -bisect $rows 79e-9]] 1]}]
set start [expr {20 + $delay}]
gnuplot "$style
set output '[file join $output settling_step.png]'
set title 'full-scale step into 2.5 kOhm and 1 pF, tt (CLK falls at 20 ns)'
set xrange \[10:80\]
set xlabel 'time (ns)'
set ylabel 'OUT (mV)'
set key bottom right
model(t) = t < $start ? 0 : $high * (1 - exp(-(t - $start) / $tau))
plot '$data' using 1:2 with lines lw 2 title 'transistors', model(x) with lines dt 2 title 'model, tau [format %.2f $tau] ns'"

# model spectrum
set data [write_data spectrum.txt [lmap row [read_rows $spectrum] {join $row " "}]]
gnuplot "$style
set output '[file join $output model_spectrum.png]'
set title 'model, 1 MHz full-scale sine at 25 MS/s, 16384 samples, tt'
set xlabel 'frequency (MHz)'
set ylabel 'power (dBc)'
set xrange \[0:12.5\]
set yrange \[-130:5\]
set key top right
plot '$data' using 1:2 with lines lw 1 notitle"

puts "plots: wrote linearity_tt.png, inl_seeds.png, settling_step.png and model_spectrum.png in $output"
