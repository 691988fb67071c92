# Trim coverage extraction

set coverage_tolerances {half_range_mv 0.1 midscale_offset_mv 0.1 threshold_plain_mv 0.001
    threshold_swapped_mv 0.001 comparator_offset_mv 0.001 nonreversing_mv 0.001 bracket_mv 0.001
    margin_mv 0.05}

# A case gives the range record's levels and the search's figures in mV, as trim_coverage passes them
proc coverage_arguments {range case} {
    return [list $range 25e-9 [dict get $case span] [dict get $case threshold_plain] \
        [dict get $case threshold_swapped] [dict get $case resolution]]
}

foreach path [lsort [glob [file join $here cases coverage_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set range [file join $build $name.range.dat]
    records::coverage_range $range $case
    set result [run_script coverage_extract.tcl [coverage_arguments $range $case]]
    judge $name $case $result $coverage_tolerances
}

set range [file join $build coverage_known.range.dat]
set known [read_case [file join $here cases coverage_known.case]]
set wrong_columns [file join $build coverage_wrong_columns.dat]
records::write $wrong_columns {time vout} {{0 0} {1e-9 0} {2e-9 0}}

check_error coverage_garbled_record \
    [run_script coverage_extract.tcl [coverage_arguments [file join $here cases garbled_record.dat] $known]] \
    "is not a number"
check_error coverage_garbled_threshold \
    [run_script coverage_extract.tcl [coverage_arguments $range [dict replace $known threshold_swapped -6.O]]] \
    "is not a number"
check_error coverage_negative_resolution \
    [run_script coverage_extract.tcl [coverage_arguments $range [dict replace $known resolution -1.0]]] \
    "no bisection"
check_error coverage_missing_record \
    [run_script coverage_extract.tcl [coverage_arguments [file join $build absent.dat] $known]] \
    "no waveform record"
check_error coverage_wrong_columns \
    [run_script coverage_extract.tcl [coverage_arguments $wrong_columns $known]] \
    "has no column vdiff"
check_error coverage_bad_arguments \
    [run_script coverage_extract.tcl [lrange [coverage_arguments $range $known] 0 end-1]] "usage"
