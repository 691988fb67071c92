# Trim DAC weight extraction

set trim_tolerances {w0_ua 0.001 w1_ua 0.001 w4_ua 0.001 w5_ua 0.001 iu_ua 0.001 dnl_max_lsb 0.001
    falling_steps 0 weight_errors 0 full_scale_ua 0.01 idd_ma 0.0001 icm_ua 0.01}

# Rows of an ideal DAC of unit current UNIT uA, where each code's current comes from a procedure
proc trim_record {path current} {
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        lappend rows [list $code [{*}$current $code] 0.35 4.0]
    }
    records::write $path {code idiff_ua idd_ma icm_ua} $rows
}

proc trim_ideal {code} { expr {-315.0 + 10.0 * $code} }
proc trim_msb_16_units {code} { expr {-315.0 + 10.0 * ($code & 31) + 160.0 * ($code >> 5)} }
proc trim_flat_step {code} { expr {-315.0 + 10.0 * ($code == 20 ? 19 : $code)} }
proc trim_wide_step {code} { expr {-315.0 + 10.0 * $code + ($code >= 32 ? 6.0 : 0.0)} }
proc trim_reversed {code} { expr {315.0 - 10.0 * $code} }

set cases {
    trim_known {trim_ideal} {w0_ua 5.0 w1_ua 10.0 w4_ua 80.0 w5_ua 160.0 iu_ua 5.0 dnl_max_lsb 0.0
        falling_steps 0 weight_errors 0 full_scale_ua 630.0 idd_ma 0.35 icm_ua 4.0}
    trim_msb_16_units {trim_msb_16_units} {w4_ua 80.0 w5_ua 80.0 falling_steps 1 weight_errors 2}
    trim_flat_step {trim_flat_step} {falling_steps 1 weight_errors 1}
    trim_wide_step {trim_wide_step} {dnl_max_lsb 0.5849 falling_steps 0 weight_errors 0}
}
foreach {name current expected} $cases {
    set record [file join $build $name.dat]
    trim_record $record $current
    set result [run_script trim_extract.tcl [list $record]]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] $expected $trim_tolerances
    }
}

set reversed [file join $build trim_reversed.dat]
trim_record $reversed trim_reversed
check_error trim_reversed_polarity [run_script trim_extract.tcl [list $reversed]] "polarity is reversed"

set short [file join $build trim_short.dat]
records::write $short {code idiff_ua idd_ma icm_ua} {{0 -315 0.35 4} {1 -305 0.35 4} {2 -295 0.35 4}}
check_error trim_short_record [run_script trim_extract.tcl [list $short]] "not 64"
set garbled [file join $build trim_garbled.dat]
trim_record $garbled trim_ideal
set channel [open $garbled]
set text [string map {"\n5 -265.0 " "\n5 -26S.0 "} [read $channel]]
close $channel
set channel [open $garbled w]
puts -nonewline $channel $text
close $channel
check_error trim_garbled_record [run_script trim_extract.tcl [list $garbled]] "is not a number"
check_error trim_wrong_columns \
    [run_script trim_extract.tcl [list [file join $here cases garbled_record.dat]]] "has no column"
check_error trim_missing_record \
    [run_script trim_extract.tcl [list [file join $build absent.dat]]] "no waveform record"
check_error trim_bad_arguments [run_script trim_extract.tcl {}] "usage"

# a pair: the worse path's errors and DNL in either order
set good [file join $build trim_known.dat]
set faulty [file join $build trim_msb_16_units.dat]
set wide [file join $build trim_wide_step.dat]
foreach {name first second} [list trim_pair_fault_on_q $good $faulty trim_pair_fault_on_i $faulty $good] {
    set result [run_script trim_extract.tcl [list $first $second]]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] {weight_errors 2 falling_steps 1} $trim_tolerances
    }
}
foreach {name first second} [list trim_pair_wide_on_q $good $wide trim_pair_wide_on_i $wide $good] {
    set result [run_script trim_extract.tcl [list $first $second]]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] {dnl_max_lsb 0.5849 weight_errors 0} $trim_tolerances
    }
}
set result [run_script trim_extract.tcl [list $good $wide]]
check_figures trim_pair_paths [lindex $result 1] {w5_ua_i 160.0 w5_ua_q 163.0 dnl_max_lsb_i 0.0} \
    {w5_ua_i 0.001 w5_ua_q 0.001 dnl_max_lsb_i 0.001}
check_error trim_pair_reversed_q [run_script trim_extract.tcl [list $good $reversed]] "polarity is reversed"
