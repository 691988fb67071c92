# Zero-IF conversion gain from two records whose RF tone is 90 degrees apart
#
# Usage: tclsh gain_extract.tcl RECORD_0 RECORD_90 FREQUENCY FLIP_TIME WINDOW
# Each record holds the columns time, vport (RF port node) and vdiff (BBP - BBN). The tone's phase
# steps by 180 degrees at FLIP_TIME, and each half is averaged over the WINDOW that ends at the flip
# and at the end of the record. Half the difference of the two baseband means is the signal, so the
# baseband offset drops out.

source [file join [file dirname [info script]] waveform.tcl]

proc degrees {phasor} {
    lassign $phasor real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

# Phase of b less phase of a, folded into (-180, 180]
proc phase_step {a b} {
    set step [expr {[degrees $b] - [degrees $a]}]
    while {$step > 180.0} {set step [expr {$step - 360.0}]}
    while {$step <= -180.0} {set step [expr {$step + 360.0}]}
    return $step
}

proc magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc halves {path frequency flip window} {
    set record [waveform::read $path {time vport vdiff}]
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
    set vdiff [dict get $record vdiff]
    set port_first [waveform::phasor $times $vport $frequency {*}$first]
    set port_second [waveform::phasor $times $vport $frequency {*}$second]
    set step [phase_step $port_first $port_second]
    if {abs(abs($step) - 180.0) > 20.0} {
        waveform::fail "$path: the tone's phase steps by [format %.1f $step] degrees, not 180"
    }
    return [dict create \
        port_first $port_first \
        port_amplitude [expr {0.5 * ([magnitude $port_first] + [magnitude $port_second])}] \
        mean_first [waveform::mean $times $vdiff {*}$first] \
        mean_second [waveform::mean $times $vdiff {*}$second]]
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

set run_0 [halves $path_0 $frequency $flip $window]
set run_90 [halves $path_90 $frequency $flip $window]

# The second run's tone must lead the first one's by 90 degrees
set quadrature [phase_step [dict get $run_0 port_first] [dict get $run_90 port_first]]
if {abs($quadrature - 90.0) > 20.0} {
    waveform::fail "the second run's tone is [format %.1f $quadrature] degrees from the first, not 90"
}

set signal_0 [expr {0.5 * ([dict get $run_0 mean_first] - [dict get $run_0 mean_second])}]
set signal_90 [expr {0.5 * ([dict get $run_90 mean_first] - [dict get $run_90 mean_second])}]
set offset [expr {0.25 * ([dict get $run_0 mean_first] + [dict get $run_0 mean_second] \
    + [dict get $run_90 mean_first] + [dict get $run_90 mean_second])}]
set port [expr {0.5 * ([dict get $run_0 port_amplitude] + [dict get $run_90 port_amplitude])}]
set baseband [expr {hypot($signal_0, $signal_90)}]
if {$port <= 0.0 || $baseband <= 0.0} {
    waveform::fail "no tone at the port or no signal at the baseband"
}

puts [format "signal_0_mv = %.4f" [expr {1e3 * $signal_0}]]
puts [format "signal_90_mv = %.4f" [expr {1e3 * $signal_90}]]
puts [format "port_mv = %.4f" [expr {1e3 * $port}]]
puts [format "offset_mv = %.4f" [expr {1e3 * $offset}]]
puts [format "gain_db = %.3f" [expr {20.0 * log10($baseband / $port)}]]
