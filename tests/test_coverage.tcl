# Trim coverage extraction

set coverage_tolerances {half_range_mv 0.1 midscale_offset_mv 0.1 threshold_plain_mv 0.03
    threshold_swapped_mv 0.03 comparator_offset_mv 0.03 nonreversing_mv 0.03 margin_mv 0.05}

# Bisection trials as trim_coverage records them: a comparator with thresholds of
# offset + nonreversing (SWAP low) and -offset + nonreversing (SWAP high), searched over +-50 mV in
# two end trials and 12 halvings per state. Optional keys: polarity -1 inverts every decision,
# decided N leaves the trials from N on undecided, and flip N inverts trial N after the search.
proc coverage_trials {path case} {
    set offset [dict get $case comparator_offset]
    set nonreversing [expr {[dict exists $case nonreversing] ? [dict get $case nonreversing] : 0.0}]
    set polarity [dict get $case polarity]
    set span 0.05
    set rows {}
    foreach swapped {0 1} {
        set threshold [expr {$swapped ? $nonreversing - $offset : $nonreversing + $offset}]
        set below [expr {-$span}]
        set above $span
        set low_decision 0
        for {set trial 0} {$trial < 14} {incr trial} {
            if {$trial < 2} {
                set input [expr {$trial == 0 ? -$span : $span}]
            } else {
                set input [expr {0.5 * ($below + $above)}]
            }
            set decision [expr {($input > $threshold) != $swapped}]
            if {$polarity < 0} {
                set decision [expr {!$decision}]
            }
            if {$trial == 0} {
                set low_decision $decision
            } elseif {$trial > 1} {
                if {$decision == $low_decision} {
                    set below $input
                } else {
                    set above $input
                }
            }
            lappend rows [list [llength $rows] $swapped $input $decision]
        }
    }
    if {[dict exists $case flip]} {
        set index [dict get $case flip]
        lset rows $index 3 [expr {![lindex $rows $index 3]}]
    }
    if {[dict exists $case decided]} {
        for {set index [dict get $case decided]} {$index < [llength $rows]} {incr index} {
            lset rows $index 3 -1
        }
    }
    records::write $path {trial swap_state input decision} $rows
}

foreach path [lsort [glob [file join $here cases coverage_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set range [file join $build $name.range.dat]
    set trials [file join $build $name.trials.dat]
    records::coverage_range $range $case
    coverage_trials $trials $case
    set result [run_script coverage_extract.tcl [list $range $trials 25e-9]]
    judge $name $case $result $coverage_tolerances
}

set range [file join $build coverage_known.range.dat]
set trials [file join $build coverage_known.trials.dat]
check_error coverage_garbled_record \
    [run_script coverage_extract.tcl [list [file join $here cases garbled_record.dat] $trials 25e-9]] \
    "is not a number"
check_error coverage_garbled_trials \
    [run_script coverage_extract.tcl [list $range [file join $here cases coverage_garbled_trials.dat] 25e-9]] \
    "is not a number"
check_error coverage_missing_record \
    [run_script coverage_extract.tcl [list $range [file join $build absent.dat] 25e-9]] \
    "no waveform record"
check_error coverage_range_as_trials \
    [run_script coverage_extract.tcl [list $range $range 25e-9]] \
    "has no column trial"
check_error coverage_bad_arguments [run_script coverage_extract.tcl [list $range $trials]] "usage"
