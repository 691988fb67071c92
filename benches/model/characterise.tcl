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

# Offset path and comparator of each path, printed with the path's suffix. Returns a dict from
# path (i, q) to that path's parameters.
proc model::offset_parameters {} {
    set paths [offset_path]
    foreach path {i q} {
        set parameters [dict merge [dict get $paths $path] \
            [comparator [dict get $paths $path common_mode] $path]]
        print $parameters $path
        dict set paths $path [dict remove $parameters common_mode]
    }
    return $paths
}

# Offset path: the whole receiver at code 32 with the leakage tone and the LO on, a code step from
# 16 to 48 in the same run, and each trim DAC's DC currents on the cores at its common mode.
# The LO-on differential resistance is the step's voltage over its DC current.
proc model::offset_path {} {
    variable codes
    compose benches/model/offset.sp offset.sp {}
    set text [simulate offset.sp offset.log]
    set held {}
    foreach path {i q} {
        foreach name {offset_code32_v drift_code32_v level_code16_v level_code48_v pole_hz common_mode_v} {
            set figure($path,$name) [printed $text ${name}_$path offset.log]
        }
        lappend held ".param common_mode_$path=$figure($path,common_mode_v)"
    }

    compose benches/model/weights.sp weights.sp $held
    set text [simulate weights.sp weights.log]
    set paths {}
    foreach path {i q} {
        foreach code $codes {
            set current($code) [printed $text idiff_${path}_code$code weights.log]
        }
        set span [expr {$current(48) - $current(16)}]
        if {$span == 0} {
            command::fail $::bench "path $path: the trim DAC's current does not move from code 16 to 48"
        }
        set parameters [dict create \
            offset_code32 $figure($path,offset_code32_v) \
            drift_code32 $figure($path,drift_code32_v) \
            rdm [expr {($figure($path,level_code48_v) - $figure($path,level_code16_v)) / $span}] \
            pole_frequency $figure($path,pole_hz) \
            common_mode $figure($path,common_mode_v)]
        for {set bit 0} {$bit < 6} {incr bit} {
            dict set parameters weight$bit [expr {0.5 * ($current([expr {1 << $bit}]) - $current(0))}]
        }
        dict set paths $path $parameters
    }
    return $paths
}

# Comparator alone by bisection, at its path's common mode. Path Q's search has an idle
# comparator placed ahead of its own, so that its mismatch sample is drawn as a second instance
# and differs from path I's.
proc model::comparator {common_mode path} {
    set extra [list ".param common_mode=$common_mode"]
    if {$path eq "q"} {
        lappend extra "xcmp_i vdd vdd 0 0 idle_dout vdd 0 comparator"
    }
    compose benches/common/comparator_thresholds.sp thresholds_$path.sp $extra
    set text [simulate thresholds_$path.sp thresholds_$path.log]
    return [dict create \
        threshold_plain [expr {1e-3 * [printed $text threshold_plain_mv thresholds_$path.log]}] \
        threshold_swapped [expr {1e-3 * [printed $text threshold_swapped_mv thresholds_$path.log]}]]
}

# Drift of the offset at code 32 between the two windows of the offset run, in trim steps; more
# than 0.1 step means the baseband had not settled
proc model::drift_failures {paths} {
    set failures {}
    foreach path {i q} {
        set parameters [dict get $paths $path]
        set drift [expr {[dict get $parameters drift_code32] / [step $parameters]}]
        puts [format "drift_steps_%s = %.4f" $path $drift]
        if {abs($drift) > 0.1} {
            lappend failures [format "path %s: the offset at code 32 drifts %.3f step between its windows" \
                $path $drift]
        }
    }
    return $failures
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

# .param lines for a model deck, each name with the path's suffix where PATH is given
proc model::parameter_lines {parameters {path ""}} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name[expr {$path eq "" ? "" : "_$path"}]=$value"
    }
    return $lines
}

# Figure lines of one path's offset path and comparator
proc model::print {parameters path} {
    puts [format "offset_code32_mv_%s = %.4f" $path [expr {1e3 * [dict get $parameters offset_code32]}]]
    puts [format "drift_code32_mv_%s = %.4f" $path [expr {1e3 * [dict get $parameters drift_code32]}]]
    puts [format "rdm_ohm_%s = %.2f" $path [dict get $parameters rdm]]
    puts [format "pole_mhz_%s = %.2f" $path [expr {1e-6 * [dict get $parameters pole_frequency]}]]
    for {set bit 0} {$bit < 6} {incr bit} {
        puts [format "weight%d_ua_%s = %.4f" $bit $path [expr {1e6 * [dict get $parameters weight$bit]}]]
    }
    puts [format "step_mv_%s = %.4f" $path [expr {1e3 * [step $parameters]}]]
    foreach name {threshold_plain threshold_swapped} {
        puts [format "%s_mv_%s = %.4f" $name $path [expr {1e3 * [dict get $parameters $name]}]]
    }
}

# LNA and mixer on transistors: three tones beside the LO at AMPLITUDE each from the port, read at
# the port, the LNA drain and each path's baseband. NAME keeps each run's files apart.
proc model::blocks {amplitude name} {
    run benches/model/blocks.sp blocks_$name blocks.dat [list ".param tone_amplitude=$amplitude"]
    set record [waveform::read blocks_$name.dat {time port drain vdiff_i vdiff_q}]
    set times [dict get $record time]
    set lo 2.43e9
    set offset [expr {$lo / 100}]
    set stop [lindex $times end]
    set start [expr {$stop - 100 / $lo}]
    set tones [dict create]
    foreach {tone multiple} {upper 1 lower -2 far 10} {
        set rf [expr {$lo + $multiple * $offset}]
        set baseband [expr {abs($multiple) * $offset}]
        foreach {key column frequency} [list port port $rf drain drain $rf \
                baseband_i vdiff_i $baseband baseband_q vdiff_q $baseband] {
            lassign [waveform::phasor $times [dict get $record $column] $frequency $start $stop] real imaginary
            dict set tones ${key}_$tone [expr {hypot($real, $imaginary)}]
        }
    }
    dict for {key value} $tones {
        if {!($value > 0)} {
            command::fail $::bench "blocks_$name.dat has no $key tone"
        }
    }
    return $tones
}

# Small-signal gains of PATH: the LNA's at the LO frequency, interpolated between the two near
# tones, and the mixer's at zero IF, with the baseband pole taken out. The pole rests on the
# mixer's gain at 24.3 and 243 MHz, where a pole between 100 MHz and 1 GHz moves the gain by 6 to
# 80% in power.
proc model::gains {tones path} {
    set offset [expr {2.43e9 / 100}]
    set lna_upper [expr {[dict get $tones drain_upper] / [dict get $tones port_upper]}]
    set lna_lower [expr {[dict get $tones drain_lower] / [dict get $tones port_lower]}]
    set mixer_upper [expr {[dict get $tones baseband_${path}_upper] / [dict get $tones drain_upper]}]
    set mixer_far [expr {[dict get $tones baseband_${path}_far] / [dict get $tones drain_far]}]
    set ratio [expr {($mixer_upper / $mixer_far) ** 2}]
    if {$ratio < 1.02 || $ratio >= 100.0} {
        error [format "path %s: the mixer's gain at 24.3 and 243 MHz (ratio %.4f in power) fits no single pole" \
            $path $ratio]
    }
    set pole [expr {$offset * sqrt((100.0 - $ratio) / ($ratio - 1.0))}]
    return [dict create \
        lna_gain [expr {(2.0 * $lna_upper + $lna_lower) / 3.0}] \
        mixer_gain [expr {$mixer_upper * sqrt(1.0 + ($offset / $pole) ** 2)}] \
        pole_frequency $pole]
}

# Third-order terms from a large run against a small one. With tones at amplitudes a, b and c
# into g (v + k v^3), the first tone's gain grows by k (3/4 a^2 + 3/2 b^2 + 3/2 c^2). The near
# tones are used.
proc model::cubic {small large input output} {
    set sum 0.0
    foreach this {upper lower} {
        set growth [expr {([dict get $large ${output}_$this] / [dict get $large ${input}_$this]) \
            / ([dict get $small ${output}_$this] / [dict get $small ${input}_$this]) - 1.0}]
        set a [dict get $large ${input}_$this]
        set others 0.0
        foreach other {upper lower far} {
            if {$other ne $this} {
                set others [expr {$others + [dict get $large ${input}_$other] ** 2}]
            }
        }
        set sum [expr {$sum + $growth / (0.75 * $a * $a + 1.5 * $others)}]
    }
    return [expr {$sum / 2.0}]
}

# Two-tone figures of one baseband record: fundamentals at 10 and 12 MHz, third order at 8 and
# 14 MHz over the 500 ns beat, in dBV; returns {fundamental third intercept} for an input in dBm
proc model::two_tone {times values input} {
    set output {}
    foreach frequency {8e6 10e6 12e6 14e6} {
        lassign [waveform::phasor $times $values $frequency 20e-9 520e-9] real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            waveform::fail "no tone at $frequency Hz in the two-tone record"
        }
        lappend output [expr {20 * log10($magnitude)}]
    }
    lassign $output third_lower fundamental_lower fundamental_upper third_upper
    set fundamental [expr {0.5 * ($fundamental_lower + $fundamental_upper)}]
    set third [expr {max($third_lower, $third_upper)}]
    return [list $fundamental $third [expr {$input + 0.5 * ($fundamental - $third)}]]
}

# Each path's gains and third-order terms from a small and a large run of model::blocks
proc model::linear_parameters {small large} {
    set paths {}
    foreach path {i q} {
        if {[catch {gains $small $path} parameters]} {
            command::fail $::bench $parameters
        }
        dict set parameters lna_cubic [cubic $small $large port drain]
        dict set parameters mixer_cubic [cubic $small $large drain baseband_$path]
        dict set paths $path $parameters
    }
    return $paths
}

# The model's gain against input level, one tone at LO + 48.6 MHz: a dict from path to a list of
# {level_dbm gain_db}, the gain being the baseband tone in dBV less the available input power
proc model::compression_curve {paths} {
    set lines [concat [parameter_lines [dict get $paths i] i] [parameter_lines [dict get $paths q] q]]
    compose benches/model/compression.sp compression.sp $lines
    set text [simulate compression.sp compression.log]
    set frequency [expr {2.43e9 / 50}]
    set curve {}
    foreach level {-40 -30 -26 -23 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0} {
        set record [waveform::read compression_$level.dat {time vdiff_i vdiff_q}]
        set times [dict get $record time]
        set stop [lindex $times end]
        set start [expr {$stop - 50 / 2.43e9}]
        foreach path {i q} {
            lassign [waveform::phasor $times [dict get $record vdiff_$path] $frequency $start $stop] real imaginary
            dict lappend curve $path [list $level [expr {20 * log10(hypot($real, $imaginary)) - $level}]]
        }
    }
    return $curve
}

# Input level where the gain has fallen 1 dB below its value at the first level, interpolated
# between levels; empty when it never falls that far
proc model::p1db {points} {
    set reference [lindex $points 0 1]
    set previous {}
    foreach point $points {
        lassign $point level gain
        if {$gain - $reference <= -1.0} {
            if {$previous eq ""} {
                return {}
            }
            lassign $previous last_level last_gain
            return [expr {$last_level + ($level - $last_level) \
                * ($reference - 1.0 - $last_gain) / ($gain - $last_gain)}]
        }
        set previous $point
    }
    return {}
}

# One calibration of the receiver model's two paths in d_cosim, from a dict of each path's
# parameters. Returns the figures of scripts/receiver_extract.tcl as a dict; a failed run fails
# the bench, and so does a failed extraction unless TOLERANT is 1, when the dict holds only the
# extraction's message under 'error'.
proc model::calibrate {paths name {tolerant 0}} {
    global root
    set lines [concat [parameter_lines [dict get $paths i] i] [parameter_lines [dict get $paths q] q]]
    run benches/model/calibration.sp calibration_$name calibration.dat $lines
    if {[catch {exec tclsh [file join $root scripts receiver_extract.tcl] calibration_$name.dat calibration_$name.log} text]} {
        if {$tolerant} {
            return [dict create error [string trim $text]]
        }
        command::fail $::bench "$name: $text"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {c1_i c2_i code_i c1_q c2_q code_q cal_time_ns residual_mv_i residual_mv_q
            residual_signed_mv_i residual_signed_mv_q residual_mv residual_signed_mv} {
        if {![dict exists $figures $key]} {
            command::fail $::bench "$name: no $key from the record"
        }
    }
    return $figures
}
