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
