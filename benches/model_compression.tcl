# model_compression command bench: 1 dB compression of each path on the model and on the whole
# receiver's transistors at this corner, one tone stepped in level

set bench model_compression
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

cd $dir

# model, fitted as in model_linearity
set small [model::blocks 6.32e-3 small]
set large [model::blocks 63.2e-3 large]
set curve [model::compression_curve [model::linear_parameters $small $large]]

# transistors: the levels of benches/model/stepped.sp, each read over the last 50 LO periods of
# its 70
compose benches/model/stepped.sp stepped.sp {}
simulate stepped.sp stepped.log
set record [waveform::read stepped.dat {time vdiff_i vdiff_q}]
set times [dict get $record time]
set period [expr {1 / 2.43e9}]
set levels {-40 -24 -20 -18 -16 -14 -12 -10 -8}
set measured {i {} q {}}
foreach level $levels index [lsearch -all $levels *] {
    set stop [expr {40e-9 + ($index + 1) * 70 * $period}]
    set start [expr {$stop - 50 * $period}]
    foreach path {i q} {
        lassign [waveform::phasor $times [dict get $record vdiff_$path] [expr {2.43e9 / 50}] $start $stop] real imaginary
        dict lappend measured $path [list $level [expr {20 * log10(hypot($real, $imaginary)) - $level}]]
    }
}

set errors {}
foreach path {i q} {
    set model [model::p1db [dict get $curve $path]]
    set transistors [model::p1db [dict get $measured $path]]
    if {$model eq "" || $transistors eq ""} {
        command::fail $bench "path $path: the gain never falls 1 dB (model '$model', transistors '$transistors')"
    }
    puts [format "model_p1db_dbm_%s = %.3f" $path $model]
    puts [format "transistor_p1db_dbm_%s = %.3f" $path $transistors]
    puts [format "error_db_%s = %.3f" $path [expr {abs($model - $transistors)}]]
    lappend errors [expr {abs($model - $transistors)}]
}
puts [format "error_db = %.3f" [tcl::mathfunc::max {*}$errors]]

# both curves for scripts/plot_compression.tcl
set out [open compression_points.dat w]
puts $out "input_dbm transistor_gain_i_db transistor_gain_q_db"
foreach point_i [dict get $measured i] point_q [dict get $measured q] {
    puts $out [format "%g %.4f %.4f" [lindex $point_i 0] [lindex $point_i 1] [lindex $point_q 1]]
}
close $out
