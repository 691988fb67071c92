# Tables behind the datasheet's plots

# Value of a column in the row whose first column lies nearest to x
proc table_at {path column x} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [lrange [lindex $lines 0] 1 end]
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        return "no column $column"
    }
    set best ""
    set distance Inf
    foreach line [lrange $lines 1 end] {
        if {abs([lindex $line 0] - $x) < $distance} {
            set distance [expr {abs([lindex $line 0] - $x)}]
            set best [lindex $line $index]
        }
    }
    return $best
}

# Each check is {column x expected tolerance}
proc check_table {name result path checks} {
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
        return
    }
    foreach {column x expected tolerance} $checks {
        set got [table_at $path $column $x]
        if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
            report $name 0 "$column at $x is $got, expected $expected within $tolerance"
            return
        }
    }
    report $name 1 ""
}

# Calibration trace of a known search: offset 15.7 mV, step 2 mV, code 24 at the end
set record [file join $build plot_calibration_known.dat]
records::receiver $record [read_case [file join $here cases receiver_known.case]]
set table [file join $build plot_calibration_known.table]
check_table plot_calibration_known \
    [run_script plot_calibration.tcl [list --table $record $table]] $table {
        time_ns 25.0 25.0 0.1
        code 30.0 32 0
        vdiff_mean_mv 40.0 16.7 0.05
        swap 40.0 0 0
        swap 300.0 1 0
        code 400.0 24 0
        swap 400.0 0 0
        vdiff_mean_mv 400.0 0.7 0.05
    }

# Bits that cross apart give a passing code of 0 for 0.1 ns between 24 and 32, which the trace
# must not show; the change from 32 to 33 is real. The baseband is 5 mV with 20 mV of LO ripple.
set rows {}
set pi [expr {acos(-1)}]
for {set index 0} {$index <= 5000} {incr index} {
    set time [expr {$index * 20e-12}]
    set clk [expr {fmod($time, 20e-9) < 10e-9 ? 1.8 : 0.0}]
    set cal_en [expr {$time > 30e-9 ? 1.8 : 0.0}]
    set done [expr {$time > 80e-9 ? 1.8 : 0.0}]
    set d5 [expr {$time >= 50.1e-9 ? 1.8 : 0.0}]
    set d43 [expr {$time >= 50e-9 ? 0.0 : 1.8}]
    set d0 [expr {$time >= 60e-9 ? 1.8 : 0.0}]
    set vdiff [expr {0.005 + 0.02 * sin(2.0 * $pi * 2.43e9 * $time)}]
    lappend rows [list $time $vdiff $clk $cal_en $done 0.0 $d5 $d43 $d43 0.0 0.0 $d0]
}
set record [file join $build plot_calibration_glitch.dat]
records::write $record {time vdiff clk cal_en done swap d5 d4 d3 d2 d1 d0} $rows
set table [file join $build plot_calibration_glitch.table]
set result [run_script plot_calibration.tcl [list --table $record $table]]
check_table plot_calibration_glitch $result $table {
    code 45.0 24 0
    code 50.06 24 0
    code 55.0 32 0
    code 65.0 33 0
    vdiff_mean_mv 55.0 5.0 0.2
    vdiff_mean_mv 70.0 5.0 0.2
}
if {[lindex $result 0] == 0} {
    set codes {}
    set channel [open $table]
    foreach line [lrange [split [string trim [read $channel]] "\n"] 1 end] {
        lappend codes [lindex $line 3]
    }
    close $channel
    report plot_calibration_no_passing_code [expr {[lsearch -exact $codes 0] < 0}] \
        "the passing code 0 is in the trace"
}

set good [file join $build plot_calibration_known.dat]
check_error plot_calibration_missing_record \
    [run_script plot_calibration.tcl [list --table [file join $build absent.dat] $table]] \
    "no waveform record"
records::receiver [file join $build plot_calibration_no_done.dat] \
    [read_case [file join $here cases receiver_no_done.case]]
check_error plot_calibration_done_missing \
    [run_script plot_calibration.tcl [list --table [file join $build plot_calibration_no_done.dat] $table]] \
    "DONE never rose"
check_error plot_calibration_garbled_record \
    [run_script plot_calibration.tcl [list --table [file join $here cases garbled_record.dat] $table]] \
    "no column"
check_error plot_calibration_bad_arguments [run_script plot_calibration.tcl [list --table $good]] "usage"

# S11 record with a known dip: -30 dB at 2.44 GHz
proc s11_record {path first last} {
    set rows {}
    for {set frequency $first} {$frequency <= $last + 1} {set frequency [expr {$frequency + 1e6}]} {
        lappend rows [list $frequency [expr {-10.0 - 20.0 * exp(-pow(($frequency - 2.44e9) / 30e6, 2))}]]
    }
    records::write $path {frequency s11_plot} $rows
}

set record [file join $build plot_s11_known.dat]
s11_record $record 2.3e9 2.6e9
set table [file join $build plot_s11_known.table]
check_table plot_s11_known [run_script plot_s11.tcl [list --table $record $table]] $table {
    s11_db 2.44 -30.0 0.01
    s11_db 2.30 -10.0 0.01
    s11_db 2.47 -17.36 0.01
}

set record [file join $build plot_s11_inside_band.dat]
s11_record $record 2.41e9 2.6e9
check_error plot_s11_inside_band [run_script plot_s11.tcl [list --table $record $table]] \
    "not past the band"
check_error plot_s11_garbled_record \
    [run_script plot_s11.tcl [list --table [file join $here cases garbled_record.dat] $table]] \
    "no column"
check_error plot_s11_missing_record \
    [run_script plot_s11.tcl [list --table [file join $build absent.dat] $table]] \
    "no waveform record"

# Compression plot: gain flat to -20 dBm, then falling 0.5 dB a dB on I and 0.25 dB a dB on Q
set record [file join $build plot_compression_known.dat]
set channel [open $record w]
puts $channel "input_dbm gain_i_db gain_q_db"
foreach level {-40 -30 -20 -18 -16 -14 -12 -10 -8 -6} {
    set excess [expr {max(0, $level + 20)}]
    puts $channel "$level [expr {12.0 - 0.5 * $excess}] [expr {11.0 - 0.25 * $excess}]"
}
close $channel
set table [file join $build plot_compression_known.table]
set result [run_script plot_compression.tcl [list --table $record $table]]
if {[lindex $result 0] != 0} {
    report plot_compression_known 0 [lindex $result 1]
} else {
    check_figures plot_compression_known [lindex $result 1] {p1db_dbm_i -18 p1db_dbm_q -16} \
        {p1db_dbm_i 0.01 p1db_dbm_q 0.01}
}
set flat [file join $build plot_compression_flat.dat]
set channel [open $flat w]
puts $channel "input_dbm gain_i_db gain_q_db"
foreach level {-40 -30 -20 -10} {
    puts $channel "$level 12.0 [expr {$level > -15 ? 9.0 : 11.0}]"
}
close $channel
check_error plot_compression_never_compresses \
    [run_script plot_compression.tcl [list --table $flat $table]] "path I never compresses"
check_error plot_compression_garbled \
    [run_script plot_compression.tcl [list --table [file join $here cases garbled_record.dat] $table]] \
    "not a compression record"
check_error plot_compression_missing \
    [run_script plot_compression.tcl [list --table [file join $build absent.dat] $table]] "no compression record"

# Gain over the band from three channels' run folders. Each deck holds the 2.43 GHz default
# before the channel's own value, as signoff composes it.
proc band_runs {name channels} {
    global build
    set folder [file join $build $name]
    file delete -force $folder
    foreach {frequency gain_i gain_q post} $channels {
        records::run_folder [file join $folder tt_rf_frequency_$frequency] [list \
            run.sp ".param rf_frequency=2.43e9\n.param rf_frequency=$frequency" \
            post.log "gain_i_db = $gain_i\ngain_q_db = $gain_q\ngain_imbalance_signed_db = [expr {$gain_i - $gain_q}]\n$post"]
    }
    return $folder
}

set folder [band_runs plot_band_known {
    2.4835e9 17.12 17.13 "phase_error_deg = -0.08\nimage_rejection_db = 61.5"
    2.4e9 17.67 17.68 "phase_error_deg = -0.12\nimage_rejection_db = 59.0"
    2.43e9 17.52 17.53 "phase_error_deg = -0.10\nimage_rejection_db = 60.9"
}]
set table [file join $build plot_band_known.table]
check_table plot_band_known [run_script plot_band.tcl [list --table $folder $table]] $table {
    gain_i_db 2.4 17.67 0.001
    gain_q_db 2.4 17.68 0.001
    gain_i_db 2.43 17.52 0.001
    gain_q_db 2.4835 17.13 0.001
}
set folder [band_runs plot_band_missing_figure {
    2.4e9 17.67 17.68 "phase_error_deg = -0.12"
    2.43e9 17.52 17.53 "phase_error_deg = -0.10\nimage_rejection_db = 60.9"
}]
check_error plot_band_missing_figure \
    [run_script plot_band.tcl [list --table $folder $table]] "printed no image_rejection_db"
check_error plot_band_one_channel \
    [run_script plot_band.tcl [list --table [file join $build absent] $table]] "the plot needs two or more channels"
