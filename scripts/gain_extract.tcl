# Zero-IF conversion gain from two records whose RF tone is 90 degrees apart
#
# Usage: tclsh gain_extract.tcl RECORD_0 RECORD_90 FREQUENCY FLIP_TIME WINDOW
# Each record holds the columns time, vport (RF port node) and either vdiff (BBP - BBN of one path)
# or vdiffi and vdiffq (the I and Q pairs). The tone's phase steps by 180 degrees at FLIP_TIME, and
# each half is averaged over the WINDOW that ends at the flip and at the end of the record. Half the
# difference of the two baseband means is the signal, so the baseband offset drops out.

source [file join [file dirname [info script]] waveform.tcl]

proc degrees {phasor} {
    lassign $phasor real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

proc fold {angle} {
    while {$angle > 180.0} {set angle [expr {$angle - 360.0}]}
    while {$angle <= -180.0} {set angle [expr {$angle + 360.0}]}
    return $angle
}

# Phase of b less phase of a, folded into (-180, 180]
proc phase_step {a b} {
    return [fold [expr {[degrees $b] - [degrees $a]}]]
}

proc magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc halves {path frequency flip window paths} {
    set record [waveform::read $path [list time vport {*}$paths]]
    set times [dict get $record time]
    set end [lindex $times end]
    if {$end < $flip + $window} {
        waveform::fail "$path ends at $end s, before the second window ($flip + $window s) is complete"
    }
    if {[lindex $times 0] > $flip - $window} {
        waveform::fail "$path starts after the first window"
    }
    set first [list [expr {$flip - $window}] $flip]
    set second [list [expr {$end - $window}] $end]

    set vport [dict get $record vport]
    set port_first [waveform::phasor $times $vport $frequency {*}$first]
    set port_second [waveform::phasor $times $vport $frequency {*}$second]
    set step [phase_step $port_first $port_second]
    if {abs(abs($step) - 180.0) > 20.0} {
        waveform::fail "$path: the tone's phase steps by [format %.1f $step] degrees, not 180"
    }
    set halves [dict create \
        port_first $port_first \
        port_amplitude [expr {0.5 * ([magnitude $port_first] + [magnitude $port_second])}]]
    foreach column $paths {
        set vdiff [dict get $record $column]
        dict set halves $column first [waveform::mean $times $vdiff {*}$first]
        dict set halves $column second [waveform::mean $times $vdiff {*}$second]
    }
    return $halves
}

# Signal of each run, offset and gain of one path: {d0 d90 offset gain}
proc path_figures {run_0 run_90 column port} {
    set d0 [expr {0.5 * ([dict get $run_0 $column first] - [dict get $run_0 $column second])}]
    set d90 [expr {0.5 * ([dict get $run_90 $column first] - [dict get $run_90 $column second])}]
    set offset [expr {0.25 * ([dict get $run_0 $column first] + [dict get $run_0 $column second] \
        + [dict get $run_90 $column first] + [dict get $run_90 $column second])}]
    set baseband [expr {hypot($d0, $d90)}]
    if {$baseband <= 0.0} {
        waveform::fail "no signal at the baseband of $column"
    }
    return [list $d0 $d90 $offset [expr {20.0 * log10($baseband / $port)}]]
}

if {$argc != 5} {
    waveform::fail "usage: gain_extract.tcl RECORD_0 RECORD_90 FREQUENCY FLIP_TIME WINDOW"
}
lassign $argv path_0 path_90 frequency flip window
foreach value [list $frequency $flip $window] {
    if {![string is double -strict $value] || $value <= 0} {
        waveform::fail "'$value' is not a positive number"
    }
}

# one path (vdiff) or the I/Q pair (vdiffi, vdiffq), from the first record's header
set header [waveform::columns $path_0]
if {"vdiffi" in $header || "vdiffq" in $header} {
    set paths {vdiffi vdiffq}
} else {
    set paths {vdiff}
}

set run_0 [halves $path_0 $frequency $flip $window $paths]
set run_90 [halves $path_90 $frequency $flip $window $paths]

# The second run's tone must lead the first one's by 90 degrees
set quadrature [phase_step [dict get $run_0 port_first] [dict get $run_90 port_first]]
if {abs($quadrature - 90.0) > 20.0} {
    waveform::fail "the second run's tone is [format %.1f $quadrature] degrees from the first, not 90"
}

set port [expr {0.5 * ([dict get $run_0 port_amplitude] + [dict get $run_90 port_amplitude])}]
if {$port <= 0.0} {
    waveform::fail "no tone at the port"
}
puts [format "port_mv = %.4f" [expr {1e3 * $port}]]

if {$paths eq "vdiff"} {
    lassign [path_figures $run_0 $run_90 vdiff $port] d0 d90 offset gain
    puts [format "signal_0_mv = %.4f" [expr {1e3 * $d0}]]
    puts [format "signal_90_mv = %.4f" [expr {1e3 * $d90}]]
    puts [format "offset_mv = %.4f" [expr {1e3 * $offset}]]
    puts [format "gain_db = %.3f" $gain]
    exit 0
}

set pi [expr {acos(-1)}]
foreach column {vdiffi vdiffq} suffix {i q} {
    lassign [path_figures $run_0 $run_90 $column $port] d0 d90 offset gain($suffix)
    set phase($suffix) [expr {atan2($d90, $d0) * 180.0 / $pi}]
    puts [format "signal_0_%s_mv = %.4f" $suffix [expr {1e3 * $d0}]]
    puts [format "signal_90_%s_mv = %.4f" $suffix [expr {1e3 * $d90}]]
    puts [format "offset_%s_mv = %.4f" $suffix [expr {1e3 * $offset}]]
    puts [format "phase_%s_deg = %.3f" $suffix $phase($suffix)]
    puts [format "gain_%s_db = %.3f" $suffix $gain($suffix)]
}
puts [format "gain_db = %.3f" [expr {min($gain(i), $gain(q))}]]

# Image rejection from the amplitude ratio g and the phase error e of the pair. A perfect pair
# (P_I = 0, P_Q = -90) reads e = 0.
set imbalance [expr {$gain(i) - $gain(q)}]
set error [fold [expr {$phase(i) - $phase(q) - 90.0}]]
set ratio [expr {pow(10.0, -$imbalance / 20.0)}]
set cosine [expr {cos($error * $pi / 180.0)}]
set wanted [expr {1.0 + 2.0 * $ratio * $cosine + $ratio * $ratio}]
set image [expr {1.0 - 2.0 * $ratio * $cosine + $ratio * $ratio}]
if {$image <= 0.0} {
    waveform::fail "the image term is [format %.3g $image], so image rejection cannot be read"
}
puts [format "gain_imbalance_signed_db = %.4f" $imbalance]
puts [format "gain_imbalance_db = %.4f" [expr {abs($imbalance)}]]
puts [format "phase_error_deg = %.3f" $error]
puts [format "phase_error_abs_deg = %.3f" [expr {abs($error)}]]
puts [format "image_rejection_db = %.2f" [expr {10.0 * log10($wanted / $image)}]]
