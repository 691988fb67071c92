# Cross-path coupling of the I/Q pair from a record of both filtered comparator inputs
#
# Usage: tclsh cross_path_extract.tcl RECORD START PHASE
# The record holds time, vcmp_i and vcmp_q. After START both paths' codes change every PHASE
# seconds, I and Q: 32 32, 32 0, 32 63, 32 32, 0 32, 63 32, 32 32, 16 16, 48 48. Each phase is
# read over the 24 LO periods before it ends. A path's shift is its input with the other path at
# code 0 or 63 less its input with both at 32, in trim steps of its own (from 16 to 48).

source [file join [file dirname [info script]] waveform.tcl]

if {$argc != 3} {
    waveform::fail "usage: cross_path_extract.tcl RECORD START PHASE"
}
lassign $argv path start phase
foreach value [list $start $phase] {
    if {![string is double -strict $value] || $value <= 0} {
        waveform::fail "START and PHASE must be positive times, not '$start' and '$phase'"
    }
}
set record [waveform::read $path {time vcmp_i vcmp_q}]
set times [dict get $record time]
set window [expr {24 / 2.43e9}]
set last [expr {$start + 8 * $phase}]
if {[lindex $times end] < $last - 1e-12} {
    waveform::fail "the record is truncated: it ends at [lindex $times end] s, before the last phase ends at $last s"
}

# Input of PATH over the window that ends with phase INDEX (0 ends at START)
proc level {path index} {
    global record times window start phase
    set stop [expr {$start + $index * $phase}]
    return [waveform::mean $times [dict get $record vcmp_$path] [expr {$stop - $window}] $stop]
}

# phases in which the other path sits at 0 and 63, and the two references of each path
set phases {i {1 2 0 3} q {4 5 3 6}}
set shifts {}
foreach path {i q} {
    lassign [dict get $phases $path] at_zero at_full early late
    set step [expr {([level $path 8] - [level $path 7]) / 32.0}]
    if {$step <= 0} {
        waveform::fail "path [string toupper $path]: the input falls as the code rises from 16 to 48 (step [expr {1e3 * $step}] mV)"
    }
    set reference [expr {0.5 * ([level $path $early] + [level $path $late])}]
    set drift [expr {([level $path $late] - [level $path $early]) / $step}]
    set low [expr {([level $path $at_zero] - $reference) / $step}]
    set high [expr {([level $path $at_full] - $reference) / $step}]
    set shift [expr {max(abs($low), abs($high))}]
    puts [format "step_mv_%s = %.4f" $path [expr {1e3 * $step}]]
    puts [format "drift_steps_%s = %.4f" $path $drift]
    puts [format "shift_other_0_steps_%s = %.4f" $path $low]
    puts [format "shift_other_63_steps_%s = %.4f" $path $high]
    puts [format "shift_steps_%s = %.4f" $path $shift]
    if {abs($drift) > 0.1} {
        waveform::fail [format "path %s: the input with both codes at 32 drifts %.3f step between its two readings" \
            [string toupper $path] $drift]
    }
    lappend shifts $shift
}
puts [format "shift_steps = %.4f" [tcl::mathfunc::max {*}$shifts]]
