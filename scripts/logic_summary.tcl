# Figures of the calibration logic's RTL benches and reset tests, from their vvp logs, summed
# Usage: tclsh scripts/logic_summary.tcl BENCH_LOG RESET_LOG ?BENCH_LOG RESET_LOG ...?

proc fail {message} {
    puts stderr "logic_summary: $message"
    exit 1
}

# Reads the counts NAMES from LOG; each must stand once, as "name = N"
proc counts {log names} {
    if {![file exists $log]} {
        fail "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        if {[regexp {^\s*(ERROR|FATAL|error|Error|VVP error|internal error)\M} $line]} {
            fail "$log: $line"
        }
    }
    if {![regexp -line {\$finish called} $text]} {
        fail "$log: the simulation did not reach its end"
    }

    set found [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {[llength $values] == 0} {
            fail "$log: no line $name"
        }
        if {[llength $values] > 2} {
            fail "$log: $name is printed more than once"
        }
        set value [string trim [lindex $values 1]]
        if {![string is digit -strict $value]} {
            fail "$log: $name = $value is not a count"
        }
        dict set found $name [scan $value %d]
    }
    return $found
}

if {$argc < 2 || $argc % 2 != 0} {
    fail "usage: tclsh scripts/logic_summary.tcl BENCH_LOG RESET_LOG ?BENCH_LOG RESET_LOG ...?"
}

set totals [dict create cases 0 reset_samples 0 failures 0 unknown_outputs 0]
foreach {bench_log reset_log} $argv {
    set bench [counts $bench_log {cases failures}]
    set reset [counts $reset_log {reset_samples reset_failures unknown_outputs}]
    if {[dict get $bench cases] == 0} {
        fail "$bench_log: no case was run"
    }
    if {[dict get $reset reset_samples] == 0} {
        fail "$reset_log: no output was sampled"
    }
    dict incr totals cases [dict get $bench cases]
    dict incr totals reset_samples [dict get $reset reset_samples]
    dict incr totals failures [expr {[dict get $bench failures] + [dict get $reset reset_failures]}]
    dict incr totals unknown_outputs [dict get $reset unknown_outputs]
}

dict for {name value} $totals {
    puts "$name = $value"
}
