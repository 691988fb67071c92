# Trim coverage of one mismatch sample
#
# Usage: tclsh coverage_extract.tcl RANGE_RECORD CODE_STEP_TIME SPAN_MV PLAIN_MV SWAPPED_MV RESOLUTION_MV
# RANGE_RECORD (time, vdiff) holds the baseband with the LO on at code 0 until CODE_STEP_TIME and at
# code 63 after it; each level is averaged over the 10 ns before the step and before the end.
# PLAIN_MV and SWAPPED_MV are a comparator's thresholds with SWAP low and high, found by bisection
# over +-SPAN_MV to RESOLUTION_MV. Each search must reach the code at which the baseband equals that
# state's threshold, and the margin is the distance from the farther of the two to the nearer end
# of the trim range, less half the resolution.

source [file join [file dirname [info script]] waveform.tcl]

if {$argc != 6} {
    waveform::fail "usage: coverage_extract.tcl RANGE_RECORD CODE_STEP_TIME SPAN_MV PLAIN_MV SWAPPED_MV RESOLUTION_MV"
}
lassign $argv range_path step span_mv plain_mv swapped_mv resolution_mv
if {![string is double -strict $step] || $step <= 10e-9} {
    waveform::fail "'$step' is not a code step time of 10 ns or more"
}
foreach value [list $span_mv $plain_mv $swapped_mv $resolution_mv] {
    if {![string is double -strict $value]} {
        waveform::fail "'$value' is not a number"
    }
}
if {$span_mv <= 0 || $resolution_mv <= 0 || $resolution_mv >= $span_mv} {
    waveform::fail "a resolution of $resolution_mv mV over a span of $span_mv mV is no bisection"
}

# A search with no threshold inside its span ends in the span's last bracket
foreach threshold [list $plain_mv $swapped_mv] state {low high} {
    if {abs($threshold) > $span_mv - $resolution_mv} {
        waveform::fail "with SWAP $state the search ends at $threshold mV, in the last bracket of its span: no threshold within the span"
    }
}
set plain [expr {1e-3 * $plain_mv}]
set swapped [expr {1e-3 * $swapped_mv}]
set resolution [expr {1e-3 * $resolution_mv}]

# Trim range with the LO on
set range [waveform::read $range_path {time vdiff}]
set times [dict get $range time]
set end [lindex $times end]
if {$end < $step + 10e-9} {
    waveform::fail "$range_path ends at $end s, less than 10 ns after the code step"
}
set low [waveform::mean $times [dict get $range vdiff] [expr {$step - 10e-9}] $step]
set high [waveform::mean $times [dict get $range vdiff] [expr {$end - 10e-9}] $end]
if {$high <= $low} {
    waveform::fail "the baseband is lower at code 63 than at code 0: the trim polarity is reversed"
}
set half_range [expr {0.5 * ($high - $low)}]
set midscale [expr {0.5 * ($high + $low)}]

set reach [expr {max(abs($plain - $midscale), abs($swapped - $midscale))}]
set margin [expr {$half_range - $reach - 0.5 * $resolution}]

puts [format "half_range_mv = %.3f" [expr {1e3 * $half_range}]]
puts [format "midscale_offset_mv = %.3f" [expr {1e3 * $midscale}]]
puts [format "threshold_plain_mv = %.3f" [expr {1e3 * $plain}]]
puts [format "threshold_swapped_mv = %.3f" [expr {1e3 * $swapped}]]
puts [format "comparator_offset_mv = %.3f" [expr {0.5e3 * ($plain - $swapped)}]]
puts [format "nonreversing_mv = %.3f" [expr {0.5e3 * abs($plain + $swapped)}]]
puts [format "bracket_mv = %.3f" [expr {1e3 * $resolution}]]
puts [format "margin_mv = %.3f" [expr {1e3 * $margin}]]
