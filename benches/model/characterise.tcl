# Model parameters from block simulations at the run's corner and mismatch sample. Needs
# benches/common/simulate.tcl sourced first and the run folder as the working directory.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts waveform.tcl]

namespace eval model {
    variable codes {0 1 2 4 8 16 32 48}
}

# Runs BODY as DECK.sp and keeps the RECORD it writes as DECK.dat; a missing record fails the bench
proc model::run {body deck record extra} {
    compose $body $deck.sp $extra
    file delete $record
    set text [simulate $deck.sp $deck.log]
    if {![file exists $record] || [file size $record] == 0} {
        command::fail $::bench "$deck.log left no record"
    }
    file rename -force $record $deck.dat
    return $text
}

# Offset path and comparator, printed
proc model::offset_parameters {} {
    lassign [offset_path] parameters common_mode
    set parameters [dict merge $parameters [comparator $common_mode]]
    print $parameters
    return $parameters
}

# Offset path: the whole receiver at code 32 with the leakage tone and the LO on, a code step from
# 16 to 48 in the same run, and the trim DAC's DC currents on the core at the run's common mode.
# The LO-on differential resistance is the step's voltage over its DC current.
proc model::offset_path {} {
    variable codes
    compose benches/model/offset.sp offset.sp {}
    set text [simulate offset.sp offset.log]
    foreach name {offset_code32_v level_code16_v level_code48_v pole_hz common_mode_v} {
        set figure($name) [printed $text $name offset.log]
    }

    compose benches/model/weights.sp weights.sp [list ".param common_mode=$figure(common_mode_v)"]
    set text [simulate weights.sp weights.log]
    foreach code $codes {
        set current($code) [printed $text idiff_code$code weights.log]
    }
    set span [expr {$current(48) - $current(16)}]
    if {$span == 0} {
        command::fail $::bench "the trim DAC's current does not move from code 16 to 48"
    }

    set parameters [dict create \
        offset_code32 $figure(offset_code32_v) \
        rdm [expr {($figure(level_code48_v) - $figure(level_code16_v)) / $span}] \
        pole_frequency $figure(pole_hz)]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set parameters weight$bit [expr {0.5 * ($current([expr {1 << $bit}]) - $current(0))}]
    }
    return [list $parameters $figure(common_mode_v)]
}

# Comparator alone by bisection, at the receiver's common mode
proc model::comparator {common_mode} {
    set search [comparator_thresholds $common_mode]
    return [dict create \
        threshold_plain [expr {1e-3 * [dict get $search threshold_plain_mv]}] \
        threshold_swapped [expr {1e-3 * [dict get $search threshold_swapped_mv]}]]
}

# Baseband offset of the model at CODE with the LO on, from the characterised parameters
proc model::level {parameters code} {
    set sum 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        set sum [expr {$sum + (($code >> $bit) & 1) * [dict get $parameters weight$bit]}]
    }
    return [expr {[dict get $parameters offset_code32] + 2.0 * [dict get $parameters rdm] \
        * ($sum - [dict get $parameters weight5])}]
}

# Mean trim step over the whole range
proc model::step {parameters} {
    return [expr {([level $parameters 63] - [level $parameters 0]) / 63.0}]
}

# Code where the model's offset crosses LEVEL, interpolated within its step; -1 or 64 beyond the range
proc model::crossing {parameters target} {
    if {[level $parameters 0] >= $target} { return -1 }
    for {set code 0} {$code < 63} {incr code} {
        set low [level $parameters $code]
        set high [level $parameters [expr {$code + 1}]]
        if {$low < $target && $high >= $target} {
            return [expr {$code + ($target - $low) / ($high - $low)}]
        }
    }
    return 64
}

# Code that a truncating binary search ends at: the highest code below the threshold
proc model::search {parameters threshold} {
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[level $parameters $trial] < $threshold} {
            set code $trial
        }
    }
    return $code
}

# Trim DAC checks: a rising offset at every code, and each bit within 25% of twice the one below
proc model::weight_failures {parameters} {
    set failures {}
    for {set code 1} {$code < 64} {incr code} {
        if {[level $parameters $code] <= [level $parameters [expr {$code - 1}]]} {
            lappend failures "the characterised trim DAC falls from code [expr {$code - 1}] to $code"
        }
    }
    for {set bit 1} {$bit < 6} {incr bit} {
        set ratio [expr {[dict get $parameters weight$bit] / (2.0 * [dict get $parameters weight[expr {$bit - 1}]])}]
        if {abs($ratio - 1.0) > 0.25} {
            lappend failures [format "bit %d weighs %.3f of twice bit %d" $bit $ratio [expr {$bit - 1}]]
        }
    }
    return $failures
}

# .param lines for a model deck
proc model::parameter_lines {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    return $lines
}

# Figure lines of the offset path and comparator
proc model::print {parameters} {
    puts [format "offset_code32_mv = %.4f" [expr {1e3 * [dict get $parameters offset_code32]}]]
    puts [format "rdm_ohm = %.2f" [dict get $parameters rdm]]
    puts [format "pole_mhz = %.2f" [expr {1e-6 * [dict get $parameters pole_frequency]}]]
    for {set bit 0} {$bit < 6} {incr bit} {
        puts [format "weight%d_ua = %.4f" $bit [expr {1e6 * [dict get $parameters weight$bit]}]]
    }
    puts [format "step_mv = %.4f" [expr {1e3 * [step $parameters]}]]
    foreach name {threshold_plain threshold_swapped} {
        if {[dict exists $parameters $name]} {
            puts [format "%s_mv = %.4f" $name [expr {1e3 * [dict get $parameters $name]}]]
        }
    }
}

# LNA and mixer on transistors: two tones beside the LO at AMPLITUDE each from the port, read at
# the port, the LNA drain and the baseband. NAME keeps each run's files apart.
proc model::blocks {amplitude name} {
    run benches/model/blocks.sp blocks_$name blocks.dat [list ".param tone_amplitude=$amplitude"]
    set record [waveform::read blocks_$name.dat {time port drain vdiff}]
    set times [dict get $record time]
    set lo 2.43e9
    set offset [expr {$lo / 100}]
    set stop [lindex $times end]
    set start [expr {$stop - 100 / $lo}]
    set tones [dict create]
    foreach {key column frequency} [list \
            port_upper port [expr {$lo + $offset}] port_lower port [expr {$lo - 2 * $offset}] \
            drain_upper drain [expr {$lo + $offset}] drain_lower drain [expr {$lo - 2 * $offset}] \
            baseband_upper vdiff $offset baseband_lower vdiff [expr {2 * $offset}]] {
        lassign [waveform::phasor $times [dict get $record $column] $frequency $start $stop] real imaginary
        dict set tones $key [expr {hypot($real, $imaginary)}]
    }
    dict for {key value} $tones {
        if {!($value > 0)} {
            command::fail $::bench "blocks_$name.dat has no $key tone"
        }
    }
    return $tones
}

# Small-signal gains: the LNA's at the LO frequency, interpolated between the two tones, and the
# mixer's at zero IF, with the baseband pole taken out of its two baseband frequencies
proc model::gains {tones} {
    dict with tones {
        set lna_upper [expr {$drain_upper / $port_upper}]
        set lna_lower [expr {$drain_lower / $port_lower}]
        set mixer_upper [expr {$baseband_upper / $drain_upper}]
        set mixer_lower [expr {$baseband_lower / $drain_lower}]
    }
    set ratio [expr {($mixer_upper / $mixer_lower) ** 2}]

    # A gain that rises by less than 1% in power (0.04 dB) is taken as a pole too far out to
    # resolve. At tt the two gains agree within 0.3%, and which of them is the larger changes
    # with small changes to the switches.
    if {$ratio < 0.99 || $ratio >= 4.0} {
        error [format "the mixer's gain at 24.3 and 48.6 MHz (ratio %.4f in power) fits no single pole" $ratio]
    }
    set square [expr {max(0.0, ($ratio - 1.0) / (4.0 - $ratio))}]
    set pole [expr {$square > 0 ? 2.43e9 / 100 / sqrt($square) : 1e12}]
    return [dict create \
        lna_gain [expr {(2.0 * $lna_upper + $lna_lower) / 3.0}] \
        mixer_gain [expr {$mixer_upper * sqrt(1.0 + $square)}] \
        pole_frequency $pole]
}

# Third-order terms from a large run against a small one. With both tones at amplitudes a and b
# into g (v + c v^3), the first tone's gain grows by c (3/4 a^2 + 3/2 b^2).
proc model::cubic {small large input output} {
    set sum 0.0
    foreach {this other} {upper lower lower upper} {
        set growth [expr {([dict get $large ${output}_$this] / [dict get $large ${input}_$this]) \
            / ([dict get $small ${output}_$this] / [dict get $small ${input}_$this]) - 1.0}]
        set a [dict get $large ${input}_$this]
        set b [dict get $large ${input}_$other]
        set sum [expr {$sum + $growth / (0.75 * $a * $a + 1.5 * $b * $b)}]
    }
    return [expr {$sum / 2.0}]
}

# One calibration of the receiver model in d_cosim. Returns the figures of
# scripts/receiver_extract.tcl as a dict; a failed run or extraction fails the bench.
proc model::calibrate {parameters name} {
    global root
    run benches/model/calibration.sp calibration_$name calibration.dat [parameter_lines $parameters]
    if {[catch {exec tclsh [file join $root scripts receiver_extract.tcl] calibration_$name.dat calibration_$name.log} text]} {
        command::fail $::bench "$name: $text"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {c1 c2 code cal_time_ns residual_mv residual_signed_mv} {
        if {![dict exists $figures $key]} {
            command::fail $::bench "$name: no $key from the record"
        }
    }
    return $figures
}
