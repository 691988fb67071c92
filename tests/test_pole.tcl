# Baseband pole extraction

set pole_tolerances {pole_mhz 2.0 step_mv 0.2 pole_lsb_ratio 0.02}

foreach path [lsort [glob [file join $here cases pole_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set record [file join $build $name.dat]
    records::step $record $case
    set result [run_script pole_extract.tcl [list $record [dict get $case start] \
        [dict get $case settled] [dict get $case period]]]
    judge $name $case $result $pole_tolerances
}

# 150 MHz, 2 mV, 3 pF and 6 uA give pi 150e6 2e-3 3e-12 / 6e-6 = 0.471
set good [file join $build pole_known.dat]
set result [run_script pole_extract.tcl [list $good 30e-9 60e-9 411.5e-12 [file join $here cases pole_run.log] 3e-12]]
if {[lindex $result 0] != 0} {
    report pole_ratio 0 [lindex $result 1]
} else {
    check_figures pole_ratio [lindex $result 1] {pole_lsb_ratio 0.471} $pole_tolerances
}
check_error pole_log_without_figures \
    [run_script pole_extract.tcl [list $good 30e-9 60e-9 411.5e-12 [file join $here cases missing_logic.log] 3e-12]] \
    "no figure lsb_mv"
check_error pole_garbled_record \
    [run_script pole_extract.tcl [list [file join $here cases garbled_record.dat] 30e-9 60e-9 411.5e-12]] \
    "is not a number"
check_error pole_missing_record \
    [run_script pole_extract.tcl [list [file join $build absent.dat] 30e-9 60e-9 411.5e-12]] \
    "no waveform record"

# Rising and falling code steps on the I and Q pairs
set steps_tolerances {pole_mhz 2.0 pole_i_mhz 2.0 pole_q_mhz 2.0 pole_rise_i_mhz 2.0 pole_fall_i_mhz 2.0
    pole_rise_q_mhz 2.0 pole_fall_q_mhz 2.0 step_rise_i_mv 0.2 step_fall_q_mv 0.2 pole_lsb_ratio 0.01
    pole_lsb_ratio_i 0.01 pole_lsb_ratio_q 0.01}
proc iq_steps {path case} {
    set pi [expr {acos(-1)}]
    set rise [dict get $case rise]
    set fall [dict get $case fall]
    set height_rise [dict get $case height_rise]
    set height_fall [dict get $case height_fall]
    set ripple [dict get $case ripple]
    set period [dict get $case period]
    set stop [dict get $case end]
    foreach side {i q} {
        set tau_rise($side) [expr {1.0 / (2.0 * $pi * [dict get $case pole_rise_$side])}]
        set tau_fall($side) [expr {1.0 / (2.0 * $pi * [dict get $case pole_fall_$side])}]
        set at_fall($side) [expr {$height_rise * (1.0 - exp(-($fall - $rise) / $tau_rise($side)))}]
    }
    set rows {}
    for {set index 0} {$index * 10e-12 <= $stop} {incr index} {
        set time [expr {$index * 10e-12}]
        set row [list $time]
        foreach side {i q} {
            if {$time < $rise} {
                set level 0.0
            } elseif {$time < $fall} {
                set level [expr {$height_rise * (1.0 - exp(-($time - $rise) / $tau_rise($side)))}]
            } else {
                set target [expr {$height_rise + $height_fall}]
                set level [expr {$target + ($at_fall($side) - $target) * exp(-($time - $fall) / $tau_fall($side))}]
            }
            lappend row [expr {0.01 + $level + $ripple * sin(2.0 * $pi * $time / $period)}]
        }
        lappend rows $row
    }
    records::write $path {time vdiffi vdiffq} $rows
}

foreach path [lsort [glob [file join $here cases steps_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set record [file join $build $name.dat]
    iq_steps $record $case
    set arguments [list $record [dict get $case steps] [dict get $case settled] [dict get $case period]]
    if {[dict exists $case log]} {
        lappend arguments [file join $here cases [dict get $case log]] 3e-12
    }
    judge $name $case [run_script pole_extract.tcl $arguments] $steps_tolerances
}

check_error steps_unequal_lists \
    [run_script pole_extract.tcl [list [file join $build steps_known.dat] 60e-9,85e-9 85e-9 411.5e-12]] \
    "2 step times but 1 settled"
check_error steps_garbled_record \
    [run_script pole_extract.tcl [list [file join $here cases iq_garbled_record.dat] 60e-9,85e-9 85e-9,110e-9 411.5e-12]] \
    "is not a number"
check_error steps_log_without_path_figures \
    [run_script pole_extract.tcl [list [file join $build steps_known.dat] 60e-9,85e-9 85e-9,110e-9 411.5e-12 \
        [file join $here cases pole_run.log] 3e-12]] \
    "no figure lsb_i_mv"
