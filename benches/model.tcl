# idac model: block runs at the corner give the real-number model its parameters, and the
# model's INL over the 256 codes is compared with the transistors' in the same session

source [file join [file dirname [info script]] core_dc.tcl]
source [file join $root model measure.tcl]

set model [file join $root build model run.vvp]
if {![file exists $model]} { fail "no $model; run make first" }
if {![info exists ::env(SIGNOFF_VHOLD)]} { fail "SIGNOFF_VHOLD is not set; run this bench through signoff" }

# OUT is raised by this much for the second sweep of each order, to read the output conductance.
set raise 0.08

# OUT is settled to 0.5 LSB this long after the falling edge that starts a step at the worst
# crossing of the specified ranges (doc/crossings.md), so the row samples it there.
set settled_ns 23.5

set choice [select_at_test]
set selected [dict get $choice ranks]

# branch currents at the corner, read at TEST
set readings [corner_readings $choice]
set none [lindex $readings 22]
set currents [lmap reading [lrange $readings 0 21] {expr {$reading - $none}}]

# transistors: the selected order at OUT, then with OUT raised
lassign [code_sweeps sweeps [list binary $selected thermometer $selected]] binary thermometer
set top [lindex $last_rows end]
set transistors [::idac::superpose $thermometer $binary]
spice "alter vom dc=$raise"
lassign [code_sweeps raised [list binary $selected thermometer $selected]] binary_raised thermometer_raised
spice "alter vom dc=0"

# load resistance, from OUT at the top thermometer code
set r_load [expr {[lindex $top [dict get $column out_level]] / [lindex $top [dict get $column out_current]]}]

# Output conductance of what is on at a code: the current lost as OUT rises, over the rise.
proc conductance {current current_raised} {
    global raise r_load
    set lost [expr {$current - $current_raised}]
    return [expr {$lost / ($raise - $r_load * $lost)}]
}
set total {}
foreach current $thermometer current_raised $thermometer_raised {
    lappend total [conductance $current $current_raised]
}
set conductances [lrepeat 22 {}]
set selected_sum 0.0
for {set unit 0} {$unit < 18} {incr unit} {
    set rank [lindex $selected $unit]
    if {$rank < 15} {
        set unit_conductance [expr {[lindex $total [expr {$rank + 1}]] - [lindex $total $rank]}]
        lset conductances $unit $unit_conductance
        set selected_sum [expr {$selected_sum + $unit_conductance}]
    }
}
# parked units never reach OUT; they take the selected units' mean
for {set unit 0} {$unit < 18} {incr unit} {
    if {[lindex $conductances $unit] eq ""} { lset conductances $unit [expr {$selected_sum / 15}] }
}
set binary_zero [conductance [lindex $binary 0] [lindex $binary_raised 0]]
for {set bit 0} {$bit < 4} {incr bit} {
    set code [expr {1 << $bit}]
    lset conductances [expr {18 + $bit}] \
        [expr {[conductance [lindex $binary $code] [lindex $binary_raised $code]] - $binary_zero}]
}

# full-scale step up and back into the load
step_response $selected [file join $dir step.txt]
finish

set times {}
set out {}
set clock {}
set handle [open [file join $dir step.txt]]
while {[gets $handle line] >= 0} {
    if {[llength $line] != 3} continue
    lassign $line time level clock_level
    lappend times $time
    lappend out $level
    lappend clock $clock_level
}
close $handle
if {[llength $times] < 100} { fail "step.txt holds [llength $times] points" }

proc mean_between {from to} {
    global times out
    set sum 0.0
    set count 0
    foreach time $times level $out {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $level}]
            incr count
        }
    }
    if {$count == 0} { fail "no points between $from and $to s" }
    return [expr {$sum / $count}]
}

proc measured {script} {
    if {[catch {uplevel 1 $script} result]} { fail $result }
    return $result
}

set half [expr {$::env(SIGNOFF_VDDD) / 2}]
set edge_up [measured {::idac::crossing $times $clock $half 10e-9}]
set edge_down [measured {::idac::crossing $times $clock $half 90e-9}]
set zero_level [mean_between 2e-9 [expr {$edge_up - 1e-9}]]
set full_level [mean_between [expr {$edge_up + 45e-9}] [expr {$edge_down - 1e-9}]]
set end_level [mean_between [expr {$edge_down + 45e-9}] 160e-9]
lassign [measured {::idac::step_fit $times $out $edge_up $zero_level $full_level}] tau_up delay_up
lassign [measured {::idac::step_fit $times $out $edge_down $full_level $end_level}] tau_down delay_down
set tau [expr {($tau_up + $tau_down) / 2}]
set delay [expr {($delay_up + $delay_down) / 2}]

# model parameters
set parameters [file join $dir model.params]
set handle [open $parameters w]
puts $handle "# idac_model parameters at corner $::env(SIGNOFF_CORNER), written by benches/model.tcl"
foreach name [branch_names] current $currents conductance $conductances {
    puts $handle [format "i_%s %.9e" $name $current]
    puts $handle [format "g_%s %.9e" $name $conductance]
}
puts $handle [format "i_zero %.9e" [lindex $transistors 0]]
puts $handle [format "i_none %.9e" $none]
puts $handle [format "r_load %.6f" $r_load]
puts $handle [format "v_hold %.6f" $::env(SIGNOFF_VHOLD)]
puts $handle [format "tau_ns %.6f" [expr {1e9 * $tau}]]
puts $handle [format "delay_ns %.6f" [expr {1e9 * $delay}]]
close $handle

# model run: the ramp, then a 1 MHz sine at 25 MS/s (41 cycles in 1,024 samples)
set points 1024
set cycles 41
set codes {}
for {set code 0} {$code < 256} {incr code} { lappend codes $code }
lappend codes {*}[::idac::sine_codes $points $cycles]
set handle [open [file join $dir model.codes] w]
puts $handle [join $codes \n]
close $handle
set handle [open [file join $dir model.stream] w]
puts $handle [::idac::stream $selected]
close $handle
set handle [open [file join $dir model.ranks] w]
puts $handle $selected
close $handle
proc run_model {name args} {
    global model parameters dir
    if {[catch {exec vvp -n $model +model_parameters=$parameters +stream=[file join $dir model.stream] \
            +codes=[file join $dir $name.codes] +samples=[file join $dir $name.samples] {*}$args \
            > [file join $dir $name.log] 2>@1} message]} {
        fail "the model run failed: $message; see $name.log"
    }
}
# The code is taken on the rising edge and its step starts on the falling edge half a clock later.
run_model model +sample_ns=[expr {20 + $settled_ns}]
set samples {}
set handle [open [file join $dir model.samples]]
while {[gets $handle line] >= 0} {
    if {[llength $line] != 2} { fail "model.samples: '$line'" }
    lappend samples [lindex $line 1]
}
close $handle
if {[llength $samples] != [llength $codes]} {
    fail "the model wrote [llength $samples] samples for [llength $codes] codes"
}

# INL of the model against the transistors', code by code
set model_linearity [::idac::linearity [lrange $samples 0 255]]
set transistor_linearity [::idac::linearity $transistors]
lassign [measured {::idac::track [dict get $model_linearity inl_list] [dict get $transistor_linearity inl_list]}] track track_code
set spectrum [measured {::idac::spectrum [lrange $samples 256 end] $cycles}]

# the model's full-scale step up and back against the transistors' step
set handle [open [file join $dir step.codes] w]
puts $handle [join {0 0 255 255 0 0} \n]
close $handle
run_model step +trace=[file join $dir step.trace]
set model_up {}
set model_down {}
set handle [open [file join $dir step.trace]]
while {[gets $handle line] >= 0} {
    if {[llength $line] != 3} { fail "step.trace: '$line'" }
    lassign $line index offset level
    if {$index == 2} { lappend model_up [list [expr {1e-9 * $offset}] $level] }
    if {$index == 4} { lappend model_down [list [expr {1e-9 * $offset}] $level] }
}
close $handle
set lsb_volts [expr {($full_level - $zero_level) / 255}]
set step_window 0.0
set step_whole 0.0
foreach edge [list $edge_up $edge_down] trace [list $model_up $model_down] {
    set window [lindex [measured {::idac::trace_difference $times $out $edge $trace [expr {1e-9 * $settled_ns}] 40e-9}] 0]
    set whole [lindex [measured {::idac::trace_difference $times $out $edge $trace 0 40e-9}] 0]
    set step_window [expr {max($step_window, $window / $lsb_volts)}]
    set step_whole [expr {max($step_whole, $whole / $lsb_volts)}]
}

set rout_min Inf
foreach unit_conductance [lrange $conductances 0 17] {
    set rout [expr {$unit_conductance > 0 ? 1e-6 / $unit_conductance : Inf}]
    if {$rout < $rout_min} { set rout_min $rout }
}
puts "r_load_ohm = [format %.1f $r_load]"
puts "tau_up_ns = [format %.4f [expr {1e9 * $tau_up}]]"
puts "tau_down_ns = [format %.4f [expr {1e9 * $tau_down}]]"
puts "tau_max_ns = [format %.4f [expr {1e9 * max($tau_up, $tau_down)}]]"
puts "delay_ns = [format %.4f [expr {1e9 * $delay}]]"
puts "rout_min_mohm = [format %.2f $rout_min]"
puts "inl_transistors_lsb = [format %.4f [dict get $transistor_linearity inl]]"
puts "inl_model_lsb = [format %.4f [dict get $model_linearity inl]]"
puts "inl_track_code = $track_code"
puts "inl_track_lsb = [format %.5f $track]"
puts "step_window_lsb = [format %.4f $step_window]"
puts "step_whole_lsb = [format %.3f $step_whole]"
puts "sfdr_dbc = [format %.2f [dict get $spectrum sfdr]]"
puts "sndr_db = [format %.2f [dict get $spectrum sndr]]"
