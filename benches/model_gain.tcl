# model_gain command bench: zero-IF conversion gain of the model, built from LNA and mixer runs of
# its own, against the transistor receiver's in the conversion gain bench's own runs

set bench model_gain
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

# Gain in dB from two flipped records, as the conversion gain bench reads them
proc zero_if_gain {record_0 record_90 log} {
    global root
    if {[catch {exec tclsh [file join $root scripts gain_extract.tcl] $record_0 $record_90 2.43e9 40e-9 9.8765e-9} text]} {
        command::fail $::bench "$log: $text"
    }
    return [printed $text gain_db $log]
}

cd $dir

# blocks at -40 dBm a tone
set tones [model::blocks 6.32e-3 small]
set parameters [model::gains $tones]
puts [format "lna_gain_db = %.3f" [expr {20 * log10([dict get $parameters lna_gain])}]]
puts [format "mixer_gain_db = %.3f" [expr {20 * log10([dict get $parameters mixer_gain])}]]
puts [format "mixer_pole_mhz = %.1f" [expr {1e-6 * [dict get $parameters pole_frequency]}]]

# model, zero IF
model::run benches/model/zero_if.sp model_zero_if model_gain_0.dat [model::parameter_lines $parameters]
file rename -force model_gain_90.dat model_zero_if_90.dat
set model [zero_if_gain model_zero_if.dat model_zero_if_90.dat model_zero_if.log]

# transistors, zero IF
compose benches/conversion_gain.sp conversion_gain.sp {}
simulate conversion_gain.sp conversion_gain.log
foreach record {gain_0.dat gain_90.dat} {
    if {![file exists $record] || [file size $record] == 0} {
        command::fail $bench "conversion_gain.log left no $record"
    }
}
set transistors [zero_if_gain gain_0.dat gain_90.dat conversion_gain.log]

puts [format "model_gain_db = %.3f" $model]
puts [format "transistor_gain_db = %.3f" $transistors]
puts [format "error_db = %.3f" [expr {abs($model - $transistors)}]]
