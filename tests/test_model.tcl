# Model characterisation arithmetic and the two-tone plot

source [file join $root benches model characterise.tcl]

proc close_to {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Binary weights of 1 uA units and 1 kohm give a 2 mV step; 7 mV at code 32 puts the null at 28.5
set ideal [dict create offset_code32 7e-3 rdm 1000.0 pole_frequency 150e6]
for {set bit 0} {$bit < 6} {incr bit} {
    dict set ideal weight$bit [expr {(1 << $bit) * 1e-6}]
}
report model_step [close_to [model::step $ideal] 2e-3 1e-9] [model::step $ideal]
report model_level_code0 [close_to [model::level $ideal 0] -57e-3 1e-9] [model::level $ideal 0]
report model_null [close_to [model::crossing $ideal 0.0] 28.5 1e-9] [model::crossing $ideal 0.0]
report model_search_null [expr {[model::search $ideal 0.0] == 28}] [model::search $ideal 0.0]
report model_search_plus [expr {[model::search $ideal 40e-3] == 48}] [model::search $ideal 40e-3]
report model_search_minus [expr {[model::search $ideal -40e-3] == 8}] [model::search $ideal -40e-3]
report model_search_below_range [expr {[model::search $ideal -0.2] == 0}] [model::search $ideal -0.2]
report model_crossing_beyond [expr {[model::crossing $ideal 0.2] == 64 && [model::crossing $ideal -0.2] == -1}] ""
report model_weights_ideal [expr {[llength [model::weight_failures $ideal]] == 0}] [model::weight_failures $ideal]

# MSB of 16 units: bit 5 equal to bit 4, which also makes code 32 fall below code 31
set slipped [dict replace $ideal weight5 16e-6]
set failures [model::weight_failures $slipped]
report model_weights_msb_slip [expr {[llength [lsearch -all $failures "bit 5 weighs*"]] == 1 \
    && [llength [lsearch -all $failures "*falls from code 31 to 32"]] == 1}] $failures

# A bit 30% heavy in either direction is caught; 20% is not
foreach {name factor count} {heavy 1.3 1 light 0.7 1 near 1.2 0} {
    set case [dict replace $ideal weight2 [expr {4e-6 * $factor}]]
    set found [llength [lsearch -all [model::weight_failures $case] "bit 2 weighs*"]]
    report model_weights_bit2_$name [expr {$found == $count}] [model::weight_failures $case]
}

# Gains: LNA 10 at the tones; mixer 2 at DC with a 100 MHz pole on I, 1.5 with 300 MHz on Q
set offset [expr {2.43e9 / 100}]
proc baseband {gain pole multiple drain} {
    global offset
    return [expr {$gain * $drain / sqrt(1 + ($multiple * $offset / $pole) ** 2)}]
}
set tones [dict create port_upper 3e-3 port_lower 2e-3 port_far 1e-3 \
    drain_upper 30e-3 drain_lower 20e-3 drain_far 10e-3]
foreach path {i q} gain {2.0 1.5} pole {100e6 300e6} {
    foreach tone {upper lower far} multiple {1 2 10} {
        dict set tones baseband_${path}_$tone [baseband $gain $pole $multiple [dict get $tones drain_$tone]]
    }
}
foreach path {i q} gain {2.0 1.5} pole {100e6 300e6} {
    set gains [model::gains $tones $path]
    report model_gains_$path [expr {[close_to [dict get $gains lna_gain] 10 1e-9] \
        && [close_to [dict get $gains mixer_gain] $gain 1e-9] \
        && [close_to [dict get $gains pole_frequency] $pole 1e3]}] $gains
}

# LNA tilt: 12 at the upper tone and 9 at the lower one interpolate to 11 at the LO
set tilted [dict replace $tones drain_upper 36e-3 drain_lower 18e-3 \
    baseband_i_upper [baseband 2.0 100e6 1 36e-3] baseband_i_lower [baseband 2.0 100e6 2 18e-3]]
set gains [model::gains $tilted i]
report model_gains_tilt [expr {[close_to [dict get $gains lna_gain] 11 1e-9] \
    && [close_to [dict get $gains pole_frequency] 100e6 1e3]}] $gains

# A baseband that rises with frequency, or falls by under 2% in power out to 243 MHz, fits no pole
set rising [dict replace $tones baseband_i_far [expr {30e-3 * sqrt(1.5)}]]
report model_gains_rising [catch {model::gains $rising i}] "passed where it must fail"
set flat [dict replace $tones baseband_i_upper 60e-3 baseband_i_far [expr {20e-3 / sqrt(1.01)}]]
report model_gains_flat [catch {model::gains $flat i}] "passed where it must fail"

# Third-order term: k = -0.5 per V^2 with unequal tones of 0.2, 0.1 and 0.05 V
set small [dict create port_upper 1e-3 port_lower 1e-3 port_far 1e-3 drain_upper 10e-3 \
    drain_lower 10e-3 drain_far 10e-3]
set growth_upper [expr {1 - 0.5 * (0.75 * 0.04 + 1.5 * (0.01 + 0.0025))}]
set growth_lower [expr {1 - 0.5 * (0.75 * 0.01 + 1.5 * (0.04 + 0.0025))}]
set large [dict create port_upper 0.2 port_lower 0.1 port_far 0.05 \
    drain_upper [expr {2.0 * $growth_upper}] drain_lower [expr {1.0 * $growth_lower}] drain_far 0.5]
set cubic [model::cubic $small $large port drain]
report model_cubic [close_to $cubic -0.5 1e-9] $cubic
set large_swapped [dict create port_upper 0.1 port_lower 0.2 port_far 0.05 \
    drain_upper [expr {1.0 * $growth_lower}] drain_lower [expr {2.0 * $growth_upper}] drain_far 0.5]
set cubic [model::cubic $small $large_swapped port drain]
report model_cubic_swapped [close_to $cubic -0.5 1e-9] $cubic

# 1 dB compression: flat to -20 dBm, then 0.5 dB lower a dB, crosses at -18 dBm; a curve that
# never falls 1 dB, or falls at its second level, gives none
set curve {{-40 10.0} {-30 10.0} {-20 10.0} {-18 9.0} {-16 8.0}}
set point [model::p1db $curve]
report model_p1db [expr {$point ne "" && [close_to $point -18.0 1e-9]}] $point
set curve {{-40 10.0} {-30 10.0} {-20 9.5} {-17 8.5} {-14 7.0}}
set point [model::p1db $curve]
report model_p1db_between [expr {$point ne "" && [close_to $point -18.5 1e-9]}] $point
report model_p1db_never [expr {[model::p1db {{-40 10.0} {-20 9.5} {0 9.1}}] eq ""}] "a point where none exists"

# Drift of the code-32 offset: 0.05 step passes, 0.15 step on Q alone fails and names Q
set paths [dict create i [dict merge $ideal {drift_code32 1e-4}] q [dict merge $ideal {drift_code32 -3e-4}]]
set failures [model::drift_failures $paths]
report model_drift [expr {[llength $failures] == 1 && [string match "path q:*" [lindex $failures 0]]}] $failures

# Two-tone plot: a 10 dB gain and third order at 3:1 through -40 dBm and -80 dBV meet at -15 dBm
proc plot {name lines} {
    global build
    set folder [file join $build $name]
    file mkdir $folder
    if {$lines ne ""} {
        set channel [open [file join $folder two_tone_levels.dat] w]
        puts $channel [join $lines \n]
        close $channel
    }
    set status [catch {exec tclsh [file join $::root scripts plot_two_tone.tcl] $folder [file join $folder two_tone.png] 2>@1} output]
    return [list $status $output]
}
set header "input_dbm fundamental_dbv third_order_dbv"
set result [plot plot_known [list $header "-40 -30 -80" "-35 -25 -65" "-30 -20 -50"]]
report plot_known [expr {[lindex $result 0] == 0 && [string match "*IIP3 -15.00 dBm*" [lindex $result 1]]}] $result
check_error plot_missing [plot plot_missing ""] "no "
check_error plot_garbled [plot plot_garbled [list $header "-40 -30 -80" "-35 -25 x"]] "unreadable line"
check_error plot_wrong_header [plot plot_wrong_header [list "a b c" "-40 -30 -80" "-35 -25 -65"]] "not a level record"

# Two-tone intercept: fundamentals of 0.1 V and third order of 1 mV at -30 dBm give -10 dBm
proc two_tone_record {fundamental lower upper} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 5400} {incr index} {
        set time [expr {$index * 100e-12}]
        lappend times $time
        lappend values [expr {$fundamental * (cos(2 * $pi * 10e6 * $time) + cos(2 * $pi * 12e6 * $time + 1))
            + $lower * cos(2 * $pi * 8e6 * $time + 2) + $upper * cos(2 * $pi * 14e6 * $time + 3)}]
    }
    return [list $times $values]
}
lassign [two_tone_record 0.1 1e-3 0.5e-3] times values
lassign [model::two_tone $times $values -30.0] fundamental third intercept
report model_two_tone_intercept [expr {[close_to $intercept -10.0 0.01] && [close_to $fundamental -20.0 0.01]
    && [close_to $third -60.0 0.01]}] "$fundamental $third $intercept"
lassign [two_tone_record 0.1 0.5e-3 1e-3] times values
lassign [model::two_tone $times $values -30.0] fundamental third intercept
report model_two_tone_upper_worse [close_to $intercept -10.0 0.01] $intercept
lassign [two_tone_record 0.1 1e-3 0.5e-3] times values
set script [file join $build two_tone_truncated.tcl]
set channel [open $script w]
puts $channel [list source [file join $root benches model characterise.tcl]]
puts $channel [list model::two_tone [lrange $times 0 3000] [lrange $values 0 3000] -30.0]
close $channel
set status [catch {exec tclsh $script 2>@1} message]
report model_two_tone_truncated [expr {$status != 0}] "a record that ends at 300 ns gave: $message"
