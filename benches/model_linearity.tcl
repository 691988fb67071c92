# model_linearity command bench: two-tone IIP3 and 1 dB compression of each path of the model, with
# its LNA and mixer gains and third-order terms fitted from transistor runs at this corner and sample

set bench model_linearity
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

# Available power of a tone of AMPLITUDE from 50 ohm, in dBm
proc dbm {amplitude} {
    return [expr {10 * log10($amplitude * $amplitude / 400.0 / 1e-3)}]
}

cd $dir

# blocks at -40 and -20 dBm a tone
set small [model::blocks 6.32e-3 small]
set large [model::blocks 63.2e-3 large]
set paths [model::linear_parameters $small $large]
set lines {}
foreach path {i q} {
    set parameters [dict get $paths $path]
    puts [format "lna_gain_db_%s = %.3f" $path [expr {20 * log10([dict get $parameters lna_gain])}]]
    puts [format "mixer_gain_db_%s = %.3f" $path [expr {20 * log10([dict get $parameters mixer_gain])}]]
    puts [format "lna_cubic_per_v2_%s = %.4f" $path [dict get $parameters lna_cubic]]
    puts [format "mixer_cubic_per_v2_%s = %.4f" $path [dict get $parameters mixer_cubic]]
    lappend lines {*}[model::parameter_lines $parameters $path]
}

# Model at -30, -25 and -20 dBm a tone. Each output is read over the 500 ns beat at the baseband
# products, fundamentals at 10 and 12 MHz and third order at 8 and 14 MHz.
set levels {i {} q {}}
set intercepts {i {} q {}}
foreach amplitude {20e-3 35.6e-3 63.2e-3} {
    set input [dbm $amplitude]
    set name [format "two_tone_%.0f" [expr {-$input}]]
    model::run benches/model/two_tone.sp $name two_tone.dat \
        [concat $lines [list ".param tone_amplitude=$amplitude"]]
    set record [waveform::read $name.dat {time vdiff_i vdiff_q}]
    set times [dict get $record time]
    foreach path {i q} {
        lassign [model::two_tone $times [dict get $record vdiff_$path] $input] fundamental third intercept
        dict lappend levels $path [list $input $fundamental $third]
        dict lappend intercepts $path $intercept
        puts [format "%s_input_dbm = %.2f" $name $input]
        puts [format "%s_fundamental_dbv_%s = %.3f" $name $path $fundamental]
        puts [format "%s_third_order_dbv_%s = %.3f" $name $path $third]
        puts [format "%s_iip3_dbm_%s = %.3f" $name $path $intercept]
    }
}

# The lowest of the three levels, so that a level past the third-order range cannot flatter the
# figure, and the worse path
foreach path {i q} {
    set iip3($path) [tcl::mathfunc::min {*}[dict get $intercepts $path]]
    puts [format "iip3_dbm_%s = %.3f" $path $iip3($path)]
}
set worse [expr {$iip3(q) < $iip3(i) ? "q" : "i"}]
puts [format "iip3_dbm = %.3f" $iip3($worse)]

# Levels of the worse path for scripts/plot_two_tone.tcl
set out [open two_tone_levels.dat w]
puts $out "input_dbm fundamental_dbv third_order_dbv"
foreach level [dict get $levels $worse] {
    puts $out [join $level " "]
}
close $out

# 1 dB compression, input-referred, one tone stepped in level
set curve [model::compression_curve $paths]
foreach path {i q} {
    set point [model::p1db [dict get $curve $path]]
    if {$point eq ""} {
        command::fail $bench "path $path: the model's gain never falls 1 dB up to 0 dBm"
    }
    set p1db($path) $point
    puts [format "p1db_dbm_%s = %.3f" $path $point]
}
puts [format "p1db_dbm = %.3f" [expr {min($p1db(i), $p1db(q))}]]

# Gain against level for scripts/plot_compression.tcl
set out [open compression_levels.dat w]
puts $out "input_dbm gain_i_db gain_q_db"
foreach point_i [dict get $curve i] point_q [dict get $curve q] {
    puts $out [format "%g %.4f %.4f" [lindex $point_i 0] [lindex $point_i 1] [lindex $point_q 1]]
}
close $out
