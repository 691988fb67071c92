# offset_held command bench: the trim code that the model's calibration finds at this corner, held
# on the receiver's transistors with the leakage tone and the LO on

set bench offset_held
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

cd $dir
set parameters [model::offset_parameters]
set held [dict get [model::calibrate $parameters characterised] code]

set bits {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend bits ".param bit$bit=[expr {($held >> $bit) & 1}]"
}
compose benches/model/held.sp held.sp $bits
set text [simulate held.sp held.log]
set offset [printed $text held_offset_v held.log]

puts "held_code = $held"
puts [format "model_code32_mv = %.4f" [expr {1e3 * [model::level $parameters 32]}]]
puts [format "transistors_code32_mv = %.4f" [expr {1e3 * [dict get $parameters offset_code32]}]]
puts [format "model_held_mv = %.4f" [expr {1e3 * [model::level $parameters $held]}]]
puts [format "transistors_held_mv = %.4f" [expr {1e3 * $offset}]]
puts [format "residual_mv = %.4f" [expr {1e3 * abs($offset)}]]
