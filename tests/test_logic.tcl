# RTL bench summary

set logic_tolerances {failures 0 unknown_outputs 0 cases 0 reset_samples 0}
set logic_bench [file join $here cases logic_bench.log]
set logic_reset [file join $here cases logic_reset.log]

# A copy of a known log with its text mapped
proc logic_variant {name known map} {
    global build
    set channel [open $known]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "logic_variant $name: unchanged"
    }
    set path [file join $build $name.log]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc run_logic_summary {bench reset} {
    return [run_script logic_summary.tcl [list $bench $reset]]
}

# 3 failed checks in the bench and 2 in the reset test
set result [run_logic_summary $logic_bench $logic_reset]
if {[lindex $result 0] != 0} {
    report logic_known 0 [lindex $result 1]
} else {
    check_figures logic_known [lindex $result 1] {failures 5 unknown_outputs 5 cases 12 reset_samples 40} \
        $logic_tolerances
}

check_error logic_logs_swapped [run_logic_summary $logic_reset $logic_bench] "no line cases"
check_error logic_missing_log [run_logic_summary [file join $build absent.log] $logic_reset] "no log"
check_error logic_garbled_count [run_logic_summary \
    [logic_variant logic_garbled_count $logic_bench {"failures = 3" "failures = 3x"}] $logic_reset] "is not a count"
check_error logic_negative_count [run_logic_summary $logic_bench \
    [logic_variant logic_negative_count $logic_reset {"unknown_outputs = 5" "unknown_outputs = -5"}]] "is not a count"
check_error logic_no_summary [run_logic_summary $logic_bench \
    [logic_variant logic_no_summary $logic_reset {"unknown_outputs = 5\n" ""}]] "no line unknown_outputs"
check_error logic_unfinished [run_logic_summary \
    [logic_variant logic_unfinished $logic_bench {"$finish called" "stopped"}] $logic_reset] "did not reach its end"
check_error logic_no_cases [run_logic_summary \
    [logic_variant logic_no_cases $logic_bench {"cases = 12" "cases = 0"}] $logic_reset] "no case was run"
check_error logic_printed_twice [run_logic_summary \
    [logic_variant logic_printed_twice $logic_bench {"failures = 3" "failures = 0\nfailures = 3"}] $logic_reset] \
    "more than once"
check_error logic_runtime_error [run_logic_summary $logic_bench \
    [logic_variant logic_runtime_error $logic_reset {"reset_samples" "ERROR: cal_fsm_reset_tb.sv:40: out of range\nreset_samples"}]] \
    "out of range"
check_error logic_bad_arguments [run_script logic_summary.tcl [list $logic_bench]] "usage"
check_error logic_odd_arguments [run_script logic_summary.tcl \
    [list $logic_bench $logic_reset $logic_bench]] "usage"

# Two benches summed, the second clean, in both orders
set clean_bench [logic_variant logic_clean_bench $logic_bench {"failures = 3" "failures = 0" "cases = 12" "cases = 7"}]
set clean_reset [logic_variant logic_clean_reset $logic_reset \
    {"reset_failures = 2" "reset_failures = 0" "unknown_outputs = 5" "unknown_outputs = 0"}]
foreach {name logs} [list logic_two_benches [list $logic_bench $logic_reset $clean_bench $clean_reset] \
        logic_two_benches_swapped [list $clean_bench $clean_reset $logic_bench $logic_reset]] {
    set result [run_script logic_summary.tcl $logs]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] {failures 5 unknown_outputs 5 cases 19 reset_samples 80} \
            $logic_tolerances
    }
}
check_error logic_second_missing [run_script logic_summary.tcl \
    [list $logic_bench $logic_reset [file join $build absent.log] $clean_reset]] "no log"
