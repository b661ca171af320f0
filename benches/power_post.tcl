# power: supplies from the deck's run plus the decoder's share from OpenSTA

set root [file normalize [file join [file dirname [info script]] ..]]
set log [file join $::env(SIGNOFF_DIR) run.log]
if {![file exists $log]} {
    puts stderr "power_post: missing $log"
    exit 1
}
set handle [open $log]
set text [read $handle]
close $handle
foreach name {analog_mw digital_mw} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "power_post: no $name in the run"
        exit 1
    }
    set part($name) $value
}

if {[catch {exec tclsh [file join $root rtl decoder_power.tcl] 2>@1} output] \
        || ![regexp -line {^decoder_mw = (\S+)$} $output -> decoder]} {
    puts stderr "power_post: decoder power failed: $output"
    exit 1
}
puts "decoder_mw = $decoder"
puts "power_mw = [format %.5f [expr {$part(analog_mw) + $part(digital_mw) + $decoder}]]"
