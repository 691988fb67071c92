# Trim coverage extraction

set coverage_tolerances {half_range_mv 0.1 midscale_offset_mv 0.1 threshold_plain_mv 1.3
    threshold_swapped_mv 1.3 comparator_offset_mv 1.3 threshold_band_mv 0.1 margin_mv 1.3}

foreach path [lsort [glob [file join $here cases coverage_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set range [file join $build $name.range.dat]
    set thresholds [file join $build $name.thresholds.dat]
    records::coverage_range $range $case
    records::coverage_thresholds $thresholds $case
    set result [run_script coverage_extract.tcl [list $range $thresholds 25e-9]]
    judge $name $case $result $coverage_tolerances
}

set range [file join $build coverage_known.range.dat]
check_error coverage_garbled_record \
    [run_script coverage_extract.tcl [list [file join $here cases garbled_record.dat] $range 25e-9]] \
    "is not a number"
check_error coverage_missing_record \
    [run_script coverage_extract.tcl [list $range [file join $build absent.dat] 25e-9]] \
    "no waveform record"
