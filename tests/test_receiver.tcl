# Receiver calibration extraction

set receiver_tolerances {precal_mv 0.05 c1 0 c2 0 code 0 cal_time_ns 0.5 lsb_mv 0.01 margin_mv 0.1
    residual_mv 0.05 residual_signed_mv 0.05 ripple_spread_mv 0.02 ripple_spread_lsb 0.01}

foreach path [lsort [glob [file join $here cases receiver_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set record [file join $build $name.dat]
    records::receiver $record $case
    set result [run_script receiver_extract.tcl [list $record]]
    judge $name $case $result $receiver_tolerances
}

set good [file join $build receiver_known.dat]
check_error receiver_garbled_record \
    [run_script receiver_extract.tcl [list [file join $here cases garbled_record.dat]]] "no column"
check_error receiver_missing_record \
    [run_script receiver_extract.tcl [list [file join $build absent.dat]]] "no waveform record"
check_error receiver_missing_logic \
    [run_script receiver_extract.tcl [list $good [file join $here cases missing_logic.log]]] \
    "did not load"
