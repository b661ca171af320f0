# idac model part: the selection and the branch currents at the corner, without the transistors'
# sweeps, so that make model-records can give the model many seeds

source [file join [file dirname [info script]] core_dc.tcl]

set choice [select_at_test]
if {[test_conditions]} {
    set readings [dict get $choice readings]
} else {
    at_corner
    set readings [test_readings]
}
finish

set none [lindex $readings 22]
set handle [open [file join $dir model.part] w]
puts $handle "# branch currents at corner $::env(SIGNOFF_CORNER), written by benches/model_part.tcl"
for {set branch 0} {$branch < 22} {incr branch} {
    set name [expr {$branch < 18 ? "u$branch" : "b[expr {$branch - 18}]"}]
    puts $handle [format "i_%s %.9e" $name [expr {[lindex $readings $branch] - $none}]]
}
puts $handle [format "i_none %.9e" $none]
close $handle
set handle [open [file join $dir model.ranks] w]
puts $handle [dict get $choice ranks]
close $handle

puts "predicted_inl_lsb = [format %.4f [dict get $choice inl]]"
