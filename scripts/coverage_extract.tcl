# Trim coverage of one mismatch sample
#
# Usage: tclsh coverage_extract.tcl RANGE_RECORD THRESHOLD_RECORD CODE_STEP_TIME
# RANGE_RECORD (time, vdiff) holds the baseband with the LO on at code 0 until CODE_STEP_TIME and at
# code 63 after it; each level is averaged over the 10 ns before the step and before the end.
# THRESHOLD_RECORD (time, vforced, clk, swap, dout) holds the comparator's decisions on a rising
# differential ramp, once with SWAP low and once with SWAP high. Each search must reach the code at
# which the baseband equals that state's threshold, and the margin is the distance from the farther
# of the two to the nearer end of the trim range, less half the ramp's step.

source [file join [file dirname [info script]] waveform.tcl]

if {$argc != 3} {
    waveform::fail "usage: coverage_extract.tcl RANGE_RECORD THRESHOLD_RECORD CODE_STEP_TIME"
}
lassign $argv range_path threshold_path step
if {![string is double -strict $step] || $step <= 10e-9} {
    waveform::fail "'$step' is not a code step time of 10 ns or more"
}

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

# Comparator thresholds: the input at each rising edge and the decision held before the next one
set thresholds [waveform::read $threshold_path {time vforced clk swap dout}]
set times [dict get $thresholds time]
set clk [dict get $thresholds clk]
set level [expr {0.5 * [tcl::mathfunc::max {*}$clk]}]
if {$level < 0.25} {
    waveform::fail "the clock never rises in $threshold_path"
}
set rises [waveform::crossings $times $clk $level rise]
set decisions {0 {} 1 {}}
foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
    set swapped [expr {[waveform::at $times [dict get $thresholds swap] $rise] > $level}]
    set input [waveform::at $times [dict get $thresholds vforced] $rise]
    set out [expr {[waveform::at $times [dict get $thresholds dout] [expr {$next - 0.5e-9}]] > $level}]
    dict lappend decisions $swapped [list $input $out]
}

# With SWAP low DOUT rises as the ramp rises; with SWAP high it falls. A comparator that remembers
# its last decision can change back near its threshold, so the threshold is the band from the first
# change to the last one, and the end of the band farther from the mid-scale offset counts.
proc threshold {decisions swapped midscale} {
    set ordered [lsort -real -index 0 $decisions]
    set expected_first [expr {$swapped ? 1 : 0}]
    set state [expr {$swapped ? "high" : "low"}]
    if {[lindex $ordered 0 1] != $expected_first || [lindex $ordered end 1] == $expected_first} {
        if {[lindex $ordered 0 1] != [lindex $ordered end 1]} {
            waveform::fail "with SWAP $state DOUT changes the wrong way: the comparator polarity is reversed"
        }
        waveform::fail "with SWAP $state DOUT never changes over the ramp: no threshold within it"
    }
    set changes {}
    set step 0.0
    foreach previous [lrange $ordered 0 end-1] current [lrange $ordered 1 end] {
        lassign $previous input_before out_before
        lassign $current input_after out_after
        set step [expr {max($step, $input_after - $input_before)}]
        if {$out_after != $out_before} {
            lappend changes [expr {0.5 * ($input_before + $input_after)}]
        }
    }
    set first [lindex $changes 0]
    set last [lindex $changes end]
    set far [expr {abs($first - $midscale) > abs($last - $midscale) ? $first : $last}]
    return [list $far [expr {$last - $first}] $step]
}

foreach swapped {0 1} {
    if {[llength [dict get $decisions $swapped]] < 8} {
        waveform::fail "$threshold_path holds [llength [dict get $decisions $swapped]] decisions with SWAP at $swapped: truncated"
    }
}
lassign [threshold [dict get $decisions 0] 0 $midscale] plain plain_band plain_step
lassign [threshold [dict get $decisions 1] 1 $midscale] swapped swapped_band swapped_step
set resolution [expr {max($plain_step, $swapped_step)}]

set reach [expr {max(abs($plain - $midscale), abs($swapped - $midscale))}]
set margin [expr {$half_range - $reach - 0.5 * $resolution}]

puts [format "half_range_mv = %.3f" [expr {1e3 * $half_range}]]
puts [format "midscale_offset_mv = %.3f" [expr {1e3 * $midscale}]]
puts [format "threshold_plain_mv = %.3f" [expr {1e3 * $plain}]]
puts [format "threshold_swapped_mv = %.3f" [expr {1e3 * $swapped}]]
puts [format "comparator_offset_mv = %.3f" [expr {0.5e3 * ($plain - $swapped)}]]
puts [format "threshold_band_mv = %.3f" [expr {1e3 * max($plain_band, $swapped_band)}]]
puts [format "margin_mv = %.3f" [expr {1e3 * $margin}]]
