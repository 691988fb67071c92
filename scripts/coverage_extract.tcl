# Trim coverage of one mismatch sample
#
# Usage: tclsh coverage_extract.tcl RANGE_RECORD TRIAL_RECORD CODE_STEP_TIME
# RANGE_RECORD (time, vdiff) holds the baseband with the LO on at code 0 until CODE_STEP_TIME and at
# code 63 after it; each level is averaged over the 10 ns before the step and before the end.
# TRIAL_RECORD (trial, swap_state, input, decision) holds the bisection trials of a comparator alone,
# SWAP low then high. Each search must reach the code at which the baseband equals that state's
# threshold, and the margin is the distance from the farther of the two to the nearer end of the
# trim range, less half the final bracket.

source [file join [file dirname [info script]] waveform.tcl]

if {$argc != 3} {
    waveform::fail "usage: coverage_extract.tcl RANGE_RECORD TRIAL_RECORD CODE_STEP_TIME"
}
lassign $argv range_path trial_path step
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

# Trials by SWAP state; a trial the bench never decided keeps a decision of -1
set trials [waveform::read $trial_path {trial swap_state input decision}]
set decisions {0 {} 1 {}}
foreach trial [dict get $trials trial] swapped [dict get $trials swap_state] \
        input [dict get $trials input] decision [dict get $trials decision] {
    if {$decision != 0 && $decision != 1} {
        waveform::fail "trial [expr {int($trial)}] in $trial_path has no decision: the record is truncated"
    }
    dict lappend decisions [expr {$swapped > 0.5}] [list $input [expr {int($decision)}]]
}
foreach swapped {0 1} {
    if {[llength [dict get $decisions $swapped]] < 8} {
        waveform::fail "$trial_path holds [llength [dict get $decisions $swapped]] trials with SWAP at $swapped: truncated"
    }
}

# With SWAP low DOUT is 1 above the threshold; with SWAP high it is 1 below it. The threshold lies
# between the highest input decided on the low side and the lowest decided on the high side.
proc threshold {decisions swapped} {
    set ordered [lsort -real -index 0 $decisions]
    set low_side [expr {$swapped ? 1 : 0}]
    set state [expr {$swapped ? "high" : "low"}]
    set lowest [lindex $ordered 0 1]
    set highest [lindex $ordered end 1]
    if {$lowest == $highest} {
        waveform::fail "with SWAP $state DOUT is $lowest at every trial: no threshold within the span"
    }
    if {$lowest != $low_side} {
        waveform::fail "with SWAP $state DOUT changes the wrong way: the comparator polarity is reversed"
    }
    set below -Inf
    set above Inf
    foreach entry $ordered {
        lassign $entry input decision
        if {$decision == $low_side} {
            set below [expr {max($below, $input)}]
        } else {
            set above [expr {min($above, $input)}]
        }
    }
    if {$below > $above} {
        waveform::fail [format "with SWAP %s the decisions contradict each other between %.3f and %.3f mV" \
            $state [expr {1e3 * $above}] [expr {1e3 * $below}]]
    }
    return [list [expr {0.5 * ($below + $above)}] [expr {$above - $below}]]
}

lassign [threshold [dict get $decisions 0] 0] plain plain_bracket
lassign [threshold [dict get $decisions 1] 1] swapped swapped_bracket
set resolution [expr {max($plain_bracket, $swapped_bracket)}]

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
