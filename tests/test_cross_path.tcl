# Cross-path coupling extraction

# A record of both filtered comparator inputs over the bench's code schedule: each input settles
# with a 1 ns time constant to offset + step (own code - 32) + coupling (other code - 32), with
# 0.5 mV of LO-rate ripple. DRIFT adds that much to I's input per second.
proc cross_path_record {path case} {
    set pi [expr {acos(-1)}]
    set codes_i {32 32 32 32 0 63 32 16 48}
    set codes_q {32 0 63 32 32 32 32 16 48}
    set stop [dict get $case end]
    set drift [expr {[dict exists $case drift] ? [dict get $case drift] : 0.0}]
    set level_i 0.0
    set level_q 0.0
    set rows {}
    for {set index 0} {$index * 20e-12 <= $stop} {incr index} {
        set time [expr {$index * 20e-12}]
        set phase [expr {$time <= 100.05e-9 ? 0 : min(8, int(ceil(($time - 100.05e-9) / 30e-9)))}]
        set code_i [lindex $codes_i $phase]
        set code_q [lindex $codes_q $phase]
        set target_i [expr {[dict get $case offset_i] + [dict get $case step_i] * ($code_i - 32) \
            + [dict get $case coupling_i] * ($code_q - 32) + $drift * $time}]
        set target_q [expr {[dict get $case offset_q] + [dict get $case step_q] * ($code_q - 32) \
            + [dict get $case coupling_q] * ($code_i - 32)}]
        set decay [expr {exp(-20e-12 / 1e-9)}]
        set level_i [expr {$index == 0 ? $target_i : $target_i + ($level_i - $target_i) * $decay}]
        set level_q [expr {$index == 0 ? $target_q : $target_q + ($level_q - $target_q) * $decay}]
        set ripple [expr {0.5e-3 * sin(2 * $pi * 2.43e9 * $time)}]
        lappend rows [list $time [expr {$level_i + $ripple}] [expr {$level_q - $ripple}]]
    }
    records::write $path {time vcmp_i vcmp_q} $rows
}

# I moved 0.1 mV a code of Q with a 2 mV step, Q moved -0.01 mV a code of I with a 1.6 mV step.
# The step is read with both codes moving, so I's is 2.1 mV and Q's 1.59 mV.
set cross_known {offset_i 0.004 step_i 0.002 coupling_i 0.0001 offset_q -0.003 step_q 0.0016
    coupling_q -0.00001 end 340e-9}
set cross_tolerances {step_mv_i 0.001 step_mv_q 0.001 shift_other_0_steps_i 0.002
    shift_other_63_steps_i 0.002 shift_other_0_steps_q 0.002 shift_other_63_steps_q 0.002
    shift_steps_i 0.002 shift_steps_q 0.002 shift_steps 0.002 drift_steps_i 0.002}

proc run_cross_path {name case} {
    global build
    set record [file join $build $name.dat]
    cross_path_record $record $case
    return [run_script cross_path_extract.tcl [list $record 100e-9 30e-9]]
}

set result [run_cross_path cross_path_known $cross_known]
check_figures cross_path_known [lindex $result 1] [list step_mv_i 2.1 step_mv_q 1.59 \
    shift_other_0_steps_i [expr {-3.2 / 2.1}] shift_other_63_steps_i [expr {3.1 / 2.1}] \
    shift_other_0_steps_q [expr {0.32 / 1.59}] shift_other_63_steps_q [expr {-0.31 / 1.59}] \
    shift_steps_i [expr {3.2 / 2.1}] shift_steps_q [expr {0.32 / 1.59}] shift_steps [expr {3.2 / 2.1}] \
    drift_steps_i 0] $cross_tolerances

# the larger coupling on Q: the worse is Q's
set swapped [dict replace $cross_known coupling_i 0.00001 coupling_q -0.0001]
set result [run_cross_path cross_path_q_worse $swapped]
check_figures cross_path_q_worse [lindex $result 1] [list shift_steps_i [expr {0.32 / 2.01}] \
    shift_steps_q [expr {3.2 / 1.5}] shift_steps [expr {3.2 / 1.5}]] $cross_tolerances

# a trim step that falls as the code rises, a record cut short, a drifting input, bad arguments
check_error cross_path_reversed_q [run_cross_path cross_path_reversed_q \
    [dict replace $cross_known step_q -0.0016]] "path Q: the input falls"
check_error cross_path_truncated [run_cross_path cross_path_truncated \
    [dict replace $cross_known end 300e-9]] "truncated"
check_error cross_path_drifting [run_cross_path cross_path_drifting \
    [dict replace $cross_known drift 5e3]] "drifts"
check_error cross_path_garbled [run_script cross_path_extract.tcl \
    [list [file join $here cases garbled_record.dat] 100e-9 30e-9]] "no column"
check_error cross_path_bad_phase [run_script cross_path_extract.tcl \
    [list [file join $build cross_path_known.dat] 100e-9 -30e-9]] "positive times"
