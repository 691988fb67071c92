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

# I/Q pair: two single-path records joined into one, each path judged against its own record
proc pair_record {path record_i record_q} {
    foreach suffix {i q} record [list $record_i $record_q] {
        set channel [open $record]
        set lines($suffix) [split [string trim [read $channel]] \n]
        close $channel
    }
    set names {time clk cal_en done}
    foreach suffix {i q} {
        lappend names vdiff_$suffix vcmp_$suffix swap_$suffix dout_$suffix
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend names d$suffix$bit
        }
    }
    set rows {}
    foreach row_i [lrange $lines(i) 1 end] row_q [lrange $lines(q) 1 end] {
        lassign $row_i time vdiff_i vcmp_i clk cal_en done_i swap_i dout_i
        lassign $row_q time_q vdiff_q vcmp_q clk_q cal_en_q done_q swap_q dout_q
        if {$time ne $time_q} {
            error "pair_record: the two records have different time steps"
        }
        set row [list $time $clk $cal_en [expr {min($done_i, $done_q)}] $vdiff_i $vcmp_i $swap_i $dout_i]
        lappend row {*}[lrange $row_i 8 13] $vdiff_q $vcmp_q $swap_q $dout_q {*}[lrange $row_q 8 13]
        lappend rows $row
    }
    records::write $path $names $rows
}

set pair_cases {
    offset 0.0157 lsb 0.002 comparator_offset 0.005 polarity 1 trim 32 enable 45e-9 end 460e-9
    offset -0.0222 lsb 0.0015 comparator_offset -0.008 polarity 1 trim 10 enable 45e-9 end 460e-9
}
set pair_singles {}
set index 0
foreach case [list [lrange $pair_cases 0 13] [lrange $pair_cases 14 end]] {
    set record [file join $build receiver_pair_single_$index.dat]
    records::receiver $record $case
    lappend pair_singles $record
    incr index
}
foreach {name record_i record_q} [list \
        receiver_pair [lindex $pair_singles 0] [lindex $pair_singles 1] \
        receiver_pair_swapped [lindex $pair_singles 1] [lindex $pair_singles 0]] {
    set record [file join $build $name.dat]
    pair_record $record $record_i $record_q
    set result [run_script receiver_extract.tcl [list $record]]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
        continue
    }
    set expected {}
    set singles {}
    foreach suffix {i q} single [list $record_i $record_q] {
        set figures [figures [lindex [run_script receiver_extract.tcl [list $single]] 1]]
        dict set singles $suffix $figures
        foreach figure {precal_mv c1 c2 code lsb_mv margin_mv residual_mv residual_signed_mv} {
            lappend expected ${figure}_$suffix [dict get $figures $figure]
        }
    }
    set worse [expr {[dict get $singles q residual_mv] > [dict get $singles i residual_mv] ? "q" : "i"}]
    lappend expected residual_mv [dict get $singles $worse residual_mv] \
        residual_signed_mv [dict get $singles $worse residual_signed_mv] \
        margin_mv [expr {min([dict get $singles i margin_mv], [dict get $singles q margin_mv])}] \
        cal_time_ns [dict get $singles i cal_time_ns]
    set tolerances {}
    foreach {figure value} $expected {
        lappend tolerances $figure 0.001
    }
    check_figures $name [lindex $result 1] $expected $tolerances
}

# the known pair's figures by hand: I residual 0.7 mV, Q -0.45 mV
check_figures receiver_pair_worse [lindex [run_script receiver_extract.tcl \
    [list [file join $build receiver_pair.dat]]] 1] {residual_mv 0.7 residual_signed_mv 0.7 \
    margin_mv 16.5 c1_q 40 c2_q 51 code_i 24} {residual_mv 0.05 residual_signed_mv 0.05 margin_mv 0.1 \
    c1_q 0 c2_q 0 code_i 0}

# Q's comparator reversed must fail and name path Q; a pair record without Q's bit 0 must fail
set reversed [file join $build receiver_pair_reversed_single.dat]
records::receiver $reversed [dict replace [lrange $pair_cases 14 end] polarity -1]
set record [file join $build receiver_pair_reversed.dat]
pair_record $record [lindex $pair_singles 0] $reversed
check_error receiver_pair_reversed_q [run_script receiver_extract.tcl [list $record]] "path Q"
set record [file join $build receiver_pair_no_bit.dat]
set channel [open [file join $build receiver_pair.dat]]
set text [read $channel]
close $channel
set channel [open $record w]
puts -nonewline $channel [string map {" dq0" " dqx"} $text]
close $channel
check_error receiver_pair_missing_column [run_script receiver_extract.tcl [list $record]] "no column dq0"

# The calibration trace of a pair record is path I's
set record [file join $build plot_calibration_pair.dat]
pair_record $record [file join $build plot_calibration_known.dat] [lindex $pair_singles 1]
set table [file join $build plot_calibration_pair.table]
check_table plot_calibration_pair \
    [run_script plot_calibration.tcl [list --table $record $table]] $table {
        code 30.0 32 0
        vdiff_mean_mv 40.0 16.7 0.05
        swap 300.0 1 0
        code 400.0 24 0
        vdiff_mean_mv 400.0 0.7 0.05
    }
