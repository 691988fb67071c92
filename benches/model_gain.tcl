# model_gain command bench: zero-IF conversion gain of each path of the model, built from LNA and
# mixer runs of its own, against the transistor receiver's in the conversion gain bench's own runs

set bench model_gain
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

# One path's columns of a pair record (time, vport, vdiffi, vdiffq) as a record of time, vport
# and vdiff, which the gain script reads
proc path_record {record path single} {
    set columns [waveform::read $record [list time vport vdiff$path]]
    set out [open $single w]
    puts $out "time vport vdiff"
    foreach time [dict get $columns time] port [dict get $columns vport] \
            difference [dict get $columns vdiff$path] {
        puts $out "$time $port $difference"
    }
    close $out
}

# Gain in dB of PATH from two flipped pair records, as the conversion gain bench reads them
proc zero_if_gain {record_0 record_90 path log} {
    global root
    set singles {}
    foreach record [list $record_0 $record_90] {
        set single [file rootname $record]_$path.dat
        path_record $record $path $single
        lappend singles $single
    }
    if {[catch {exec tclsh [file join $root scripts gain_extract.tcl] {*}$singles 2.43e9 40e-9 9.8765e-9} text]} {
        command::fail $::bench "$log, path $path: $text"
    }
    return [printed $text gain_db $log]
}

cd $dir

# blocks at -40 dBm a tone
set tones [model::blocks 6.32e-3 small]
set lines {}
foreach path {i q} {
    if {[catch {model::gains $tones $path} parameters]} {
        command::fail $bench $parameters
    }
    puts [format "lna_gain_db_%s = %.3f" $path [expr {20 * log10([dict get $parameters lna_gain])}]]
    puts [format "mixer_gain_db_%s = %.3f" $path [expr {20 * log10([dict get $parameters mixer_gain])}]]
    puts [format "mixer_pole_mhz_%s = %.1f" $path [expr {1e-6 * [dict get $parameters pole_frequency]}]]
    lappend lines {*}[model::parameter_lines $parameters $path]
}

# model and transistors, zero IF
model::run benches/model/zero_if.sp model_zero_if model_gain_0.dat $lines
file rename -force model_gain_90.dat model_zero_if_90.dat
compose benches/conversion_gain.sp conversion_gain.sp {}
simulate conversion_gain.sp conversion_gain.log
foreach record {gain_0.dat gain_90.dat} {
    if {![file exists $record] || [file size $record] == 0} {
        command::fail $bench "conversion_gain.log left no $record"
    }
}

# each path, then the worse error
set errors {}
foreach path {i q} {
    set model [zero_if_gain model_zero_if.dat model_zero_if_90.dat $path model_zero_if.log]
    set transistors [zero_if_gain gain_0.dat gain_90.dat $path conversion_gain.log]
    puts [format "model_gain_db_%s = %.3f" $path $model]
    puts [format "transistor_gain_db_%s = %.3f" $path $transistors]
    puts [format "error_db_%s = %.3f" $path [expr {abs($model - $transistors)}]]
    lappend errors [expr {abs($model - $transistors)}]
}
puts [format "error_db = %.3f" [tcl::mathfunc::max {*}$errors]]
