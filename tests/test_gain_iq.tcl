# Conversion gain, gain imbalance, phase error and image rejection of the I/Q pair

set iq_tolerances {gain_db 0.02 gain_i_db 0.02 gain_q_db 0.02 offset_i_mv 0.05 offset_q_mv 0.05
    phase_i_deg 0.1 phase_q_deg 0.1 gain_imbalance_db 0.01 gain_imbalance_signed_db 0.01
    phase_error_deg 0.1 phase_error_abs_deg 0.1 image_rejection_db 0.3}

# A zero-IF run of the pair. The tone at the port steps by flip_step at flip; each baseband
# settles to gain A cos(phase + theta) + offset with a 1 ns time constant and LO-rate ripple.
# Q's theta is I's plus q_phase degrees, or plus the LO delay q_delay at the tone's frequency.
proc iq_record {path case phase} {
    set pi [expr {acos(-1)}]
    set frequency [dict get $case frequency]
    set amplitude [dict get $case amplitude]
    set flip [dict get $case flip]
    set step [expr {[dict get $case flip_step] * $pi / 180.0}]
    set stop [dict get $case end]
    set theta(i) [dict get $case theta]
    if {[dict exists $case q_delay]} {
        set theta(q) [expr {$theta(i) + 360.0 * $frequency * [dict get $case q_delay]}]
    } else {
        set theta(q) [expr {$theta(i) + [dict get $case q_phase]}]
    }
    set gain(i) [dict get $case gain_i]
    set gain(q) [dict get $case gain_q]
    set offset(i) [dict get $case offset_i]
    set offset(q) [dict get $case offset_q]
    set tau 1e-9
    set held(i) 0.0
    set held(q) 0.0
    set rows {}
    for {set index 0} {$index * 5e-12 <= $stop} {incr index} {
        set time [expr {$index * 5e-12}]
        set tone_phase [expr {$phase * $pi / 180.0 + ($time >= $flip ? $step : 0.0)}]
        set row [list $time [expr {$amplitude * cos(2.0 * $pi * $frequency * $time + $tone_phase)}]]
        set since [expr {$time >= $flip ? $time - $flip : $time}]
        foreach side {i q} {
            set target [expr {$gain($side) * $amplitude * cos($tone_phase + $theta($side) * $pi / 180.0) \
                + $offset($side)}]
            set start [expr {$time >= $flip ? $held($side) : 0.0}]
            set level [expr {$target + ($start - $target) * exp(-$since / $tau)}]
            if {$time < $flip} {
                set held($side) $level
            }
            set ripple [expr {0.2 * $gain($side) * $amplitude * sin(4.0 * $pi * $frequency * $time)}]
            lappend row [expr {$level + $ripple}]
        }
        lappend rows $row
    }
    records::write $path {time vport vdiffi vdiffq} $rows
}

foreach path [lsort [glob [file join $here cases iq_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set records {}
    foreach phase [dict get $case phases] suffix {a b} {
        set record [file join $build $name.$suffix.dat]
        iq_record $record $case $phase
        lappend records $record
    }
    set result [run_script gain_extract.tcl [list {*}$records [dict get $case frequency] \
        [dict get $case flip] [dict get $case window]]]
    judge $name $case $result $iq_tolerances
}

set good [file join $build iq_known.a.dat]
check_error iq_garbled_record \
    [run_script gain_extract.tcl [list [file join $here cases iq_garbled_record.dat] $good 2.43e9 30e-9 10e-9]] \
    "is not a number"
check_error iq_missing_record \
    [run_script gain_extract.tcl [list [file join $build absent.dat] $good 2.43e9 30e-9 10e-9]] \
    "no waveform record"
check_error iq_one_path_only \
    [run_script gain_extract.tcl [list [file join $here cases iq_no_q_record.dat] $good 2.43e9 30e-9 10e-9]] \
    "no column vdiffq"
