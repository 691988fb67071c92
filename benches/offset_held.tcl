# offset_held command bench: the trim codes that the model's calibration finds at this corner, held
# on the I/Q receiver's transistors with the leakage tone and the LO on

set bench offset_held
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

cd $dir
set paths [model::offset_parameters]
set failures [model::drift_failures $paths]
set result [model::calibrate $paths characterised]

set bits {}
foreach path {i q} {
    set held($path) [dict get $result code_$path]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend bits ".param bit${bit}_$path=[expr {($held($path) >> $bit) & 1}]"
    }
}
compose benches/model/held.sp held.sp $bits
set text [simulate held.sp held.log]

# Each path, then the worse. The held offset drifting by more than 0.1 step between its two
# windows means the baseband had not settled, and fails the bench.
set residuals {}
foreach path {i q} {
    set parameters [dict get $paths $path]
    set offset [printed $text held_offset_v_$path held.log]
    set drift [expr {[printed $text held_drift_v_$path held.log] / [model::step $parameters]}]
    puts "held_code_$path = $held($path)"
    puts [format "model_code32_mv_%s = %.4f" $path [expr {1e3 * [model::level $parameters 32]}]]
    puts [format "transistors_code32_mv_%s = %.4f" $path [expr {1e3 * [dict get $parameters offset_code32]}]]
    puts [format "model_held_mv_%s = %.4f" $path [expr {1e3 * [model::level $parameters $held($path)]}]]
    puts [format "transistors_held_mv_%s = %.4f" $path [expr {1e3 * $offset}]]
    puts [format "held_drift_steps_%s = %.4f" $path $drift]
    puts [format "residual_mv_%s = %.4f" $path [expr {1e3 * abs($offset)}]]
    if {abs($drift) > 0.1} {
        lappend failures [format "path %s: the held offset drifts %.3f step between its windows" $path $drift]
    }
    lappend residuals [expr {1e3 * abs($offset)}]
}
foreach failure $failures {
    puts stderr "offset_held: $failure"
}
if {[llength $failures] > 0} {
    command::fail offset_held "[llength $failures] drift checks failed"
}
puts [format "residual_mv = %.4f" [tcl::mathfunc::max {*}$residuals]]
