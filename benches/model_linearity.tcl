# model_linearity command bench: two-tone IIP3 of the model, with its LNA and mixer gains and
# third-order terms fitted from transistor runs at this corner and sample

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
set parameters [model::gains $small]
dict set parameters lna_cubic [model::cubic $small $large port drain]
dict set parameters mixer_cubic [model::cubic $small $large drain baseband]
puts [format "lna_gain_db = %.3f" [expr {20 * log10([dict get $parameters lna_gain])}]]
puts [format "mixer_gain_db = %.3f" [expr {20 * log10([dict get $parameters mixer_gain])}]]
puts [format "lna_cubic_per_v2 = %.4f" [dict get $parameters lna_cubic]]
puts [format "mixer_cubic_per_v2 = %.4f" [dict get $parameters mixer_cubic]]

# Model at -30, -25 and -20 dBm a tone. Each output is read over the 500 ns beat at the baseband
# products, fundamentals at 10 and 12 MHz and third order at 8 and 14 MHz.
set levels {}
set intercepts {}
foreach amplitude {20e-3 35.6e-3 63.2e-3} {
    set input [dbm $amplitude]
    set name [format "two_tone_%.0f" [expr {-$input}]]
    model::run benches/model/two_tone.sp $name two_tone.dat \
        [concat [model::parameter_lines $parameters] [list ".param tone_amplitude=$amplitude"]]
    set record [waveform::read $name.dat {time vdiff}]
    set times [dict get $record time]
    set output {}
    foreach frequency {8e6 10e6 12e6 14e6} {
        lassign [waveform::phasor $times [dict get $record vdiff] $frequency 20e-9 520e-9] real imaginary
        lappend output [expr {20 * log10(hypot($real, $imaginary))}]
    }
    lassign $output third_lower fundamental_lower fundamental_upper third_upper
    set fundamental [expr {0.5 * ($fundamental_lower + $fundamental_upper)}]
    set third [expr {max($third_lower, $third_upper)}]
    set intercept [expr {$input + 0.5 * ($fundamental - $third)}]
    lappend levels [list $input $fundamental $third]
    lappend intercepts $intercept
    puts [format "%s_input_dbm = %.2f" $name $input]
    puts [format "%s_fundamental_dbv = %.3f" $name $fundamental]
    puts [format "%s_third_order_dbv = %.3f" $name $third]
    puts [format "%s_iip3_dbm = %.3f" $name $intercept]
}

# Levels for scripts/plot_two_tone.tcl
set out [open two_tone_levels.dat w]
puts $out "input_dbm fundamental_dbv third_order_dbv"
foreach level $levels {
    puts $out [join $level " "]
}
close $out

# the lowest of the three, so that a level past the third-order range cannot flatter the figure
puts [format "iip3_dbm = %.3f" [tcl::mathfunc::min {*}$intercepts]]
