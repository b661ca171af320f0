# idac model part: the selection and the branch currents at the corner, without the transistors'
# sweeps, so that make model-records can give the model many seeds

source [file join [file dirname [info script]] core_dc.tcl]

set choice [select_at_test]
set readings [corner_readings $choice]
finish

set none [lindex $readings 22]
set handle [open [file join $dir model.part] w]
puts $handle "# branch currents at corner $::env(SIGNOFF_CORNER), written by benches/model_part.tcl"
foreach name [branch_names] reading [lrange $readings 0 21] {
    puts $handle [format "i_%s %.9e" $name [expr {$reading - $none}]]
}
puts $handle [format "i_none %.9e" $none]
close $handle
set handle [open [file join $dir model.ranks] w]
puts $handle [dict get $choice ranks]
close $handle

puts "predicted_inl_lsb = [format %.4f [dict get $choice inl]]"
