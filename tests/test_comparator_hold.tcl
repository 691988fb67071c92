# Comparator bench's hold and decision figures, on a stand-in comparator whose DOUT is written out

# The bench's eight segments expect 1 0 1 0 0 1 0 1. A stand-in drives DOUT to LEVELS, one a
# segment, from DELAY after the first rising clock edge of each segment, so the checks before every
# later edge see that level.
proc hold_stand_in {path levels delay} {
    set points "0 0"
    set previous 0
    foreach level $levels segment {0 1 2 3 4 5 6 7} {
        set start [expr {80e-9 * $segment + 10e-9 + $delay}]
        lappend points [format %.4g $start] [expr {$previous * 1.8}]
        lappend points [format %.4g [expr {$start + 100e-12}]] [expr {$level * 1.8}]
        set previous $level
    }
    set channel [open $path w]
    puts $channel ".subckt comparator INP INN SWAP CLK DOUT VDD VSS"
    puts $channel "vout DOUT VSS pwl($points)"
    puts $channel "rload INP INN 1Meg"
    puts $channel ".ends comparator"
    close $channel
}

source [file join $here stand_in.tcl]

proc hold_run {name levels delay} {
    global build
    set stand_in [file join $build $name.cell.spice]
    hold_stand_in $stand_in $levels $delay
    return [stand_in_run $name comparator $stand_in {build/sch/comparator.spice} {}]
}

set hold_tolerances {checks 0 hold_errors 0 decision_ns 0.02}
set cases {
    hold_known {1 0 1 0 0 1 0 1} 0.5e-9 {checks 64 hold_errors 0 decision_ns 0.6}
    hold_one_segment_wrong {1 0 1 1 0 1 0 1} 0.5e-9 {checks 64 hold_errors 8}
    hold_swap_ignored {1 0 1 0 1 0 1 0} 0.5e-9 {checks 64 hold_errors 32}
    hold_slow_decision {1 0 1 0 0 1 0 1} 3.0e-9 {checks 64 hold_errors 0 decision_ns 3.1}
    hold_late_past_falling_edge {1 0 1 0 0 1 0 1} 10.5e-9 {checks 64 hold_errors 7}
}
foreach {name levels delay expected} $cases {
    set result [hold_run $name $levels $delay]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] $expected $hold_tolerances
    }
}

# a run without the comparator's netlist must fail, not report zero errors
set deck [file join $build hold_known.sp]
set channel [open $deck]
set text [string map [list [file join $build hold_known.cell.spice] [file join $build absent.spice]] [read $channel]]
close $channel
set channel [open [file join $build hold_missing_cell.sp] w]
puts -nonewline $channel $text
close $channel
set status [catch {exec ngspice -b [file join $build hold_missing_cell.sp] 2>@1} output]
if {$status == 0 && [regexp {\nhold_errors = } "\n$output"]} {
    report hold_missing_cell 0 "passed without the comparator's netlist: $output"
} else {
    report hold_missing_cell 1 ""
}
