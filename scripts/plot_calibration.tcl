# Calibration trace from the receiver record: tclsh plot_calibration.tcl [--table] RECORD PNG
# A record of the I/Q pair is drawn for path I (vdiff_i, swap_i, di5 to di0).

source [file join [file dirname [info script]] plot.tcl]

set lo_period [expr {1.0 / 2.43e9}]
set lead_in 20e-9
set min_hold 0.5e-9

lassign [plot::arguments "plot_calibration.tcl \[--table\] RECORD PNG"] table_only record_path output
set names {vdiff swap d5 d4 d3 d2 d1 d0}
set located [waveform::locate $record_path]
if {[file readable $located]} {
    set channel [open $located]
    if {[lsearch -exact [string tolower [gets $channel]] vdiff_i] >= 0} {
        set names {vdiff_i swap_i di5 di4 di3 di2 di1 di0}
    }
    close $channel
}
set bits [lrange $names 2 end]
set record [waveform::read $record_path [list time clk cal_en done {*}$names]]
set times [dict get $record time]
set vdiff [dict get $record [lindex $names 0]]

# Logic levels at half the clock's high level, as the receiver's extraction reads them
set high [tcl::mathfunc::max {*}[dict get $record clk]]
if {$high < 0.5} {
    waveform::fail "the clock never rises (highest level $high V)"
}
set level [expr {0.5 * $high}]
set enable [waveform::crossings $times [dict get $record cal_en] $level rise]
if {[llength $enable] != 1} {
    waveform::fail "cal_en rises [llength $enable] times, not once"
}
set done [waveform::crossings $times [dict get $record done] $level rise]
if {[llength $done] == 0} {
    waveform::fail "DONE never rose: the record ends at [lindex $times end] s"
}
set start [expr {[lindex $enable 0] - $lead_in}]
if {$start < [lindex $times 0] + $lo_period} {
    waveform::fail "cal_en rises before $lead_in s of record"
}

# Baseband mean over one LO period, from a running trapezoid integral
set integral {0.0}
foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $vdiff 0 end-1] v1 [lrange $vdiff 1 end] {
    lappend integral [expr {[lindex $integral end] + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
}

set swaps [dict get $record [lindex $names 1]]
set bit_columns {}
foreach bit $bits {
    lappend bit_columns [dict get $record $bit]
}
set rows {}
set lagging 0
for {set index 0} {$index < [llength $times]} {incr index} {
    set time [lindex $times $index]
    if {$time < $start} {
        continue
    }

    set window_start [expr {$time - $lo_period}]
    while {[lindex $times [expr {$lagging + 1}]] <= $window_start} {
        incr lagging
    }
    set t0 [lindex $times $lagging]
    set t1 [lindex $times [expr {$lagging + 1}]]
    set v0 [lindex $vdiff $lagging]
    set v1 [lindex $vdiff [expr {$lagging + 1}]]
    set v_start [expr {$v0 + ($v1 - $v0) * ($window_start - $t0) / ($t1 - $t0)}]
    set integral_start [expr {[lindex $integral $lagging] + 0.5 * ($v0 + $v_start) * ($window_start - $t0)}]
    set mean [expr {([lindex $integral $index] - $integral_start) / $lo_period}]

    set code 0
    foreach column $bit_columns {
        set code [expr {2 * $code + ([lindex $column $index] > $level)}]
    }
    set swap [expr {[lindex $swaps $index] > $level}]
    lappend rows [list [expr {1e9 * $time}] [expr {1e3 * [lindex $vdiff $index]}] \
        [expr {1e3 * $mean}] $code $swap]
}

# The bits cross half the supply some tens of picoseconds apart, so a code that lasts less than
# min_hold is a passing state between two codes and is drawn as the code before it.
set segment_start 0
set shown [lindex $rows 0 3]
for {set index 1} {$index <= [llength $rows]} {incr index} {
    if {$index < [llength $rows] && [lindex $rows $index 3] == [lindex $rows $segment_start 3]} {
        continue
    }
    set raw [lindex $rows $segment_start 3]
    set last [expr {$index - 1}]
    set length [expr {1e-9 * ([lindex $rows $last 0] - [lindex $rows $segment_start 0])}]
    if {$segment_start > 0 && $index < [llength $rows] && $length < $min_hold} {
        for {set row $segment_start} {$row <= $last} {incr row} {
            lset rows $row 3 $shown
        }
    } else {
        set shown $raw
    }
    set segment_start $index
}

set table [plot::table $table_only $output {time_ns vdiff_mv vdiff_mean_mv code swap} $rows]

# Baseband axis from the LO-period mean, so that the ripple does not set the scale
set means {}
foreach row $rows {
    lappend means [lindex $row 2]
}
set low [tcl::mathfunc::min {*}$means]
set high [tcl::mathfunc::max {*}$means]
set pad [expr {0.25 * ($high - $low) + 1.0}]
set low [expr {floor($low - $pad)}]
set high [expr {ceil($high + $pad)}]

set enable_ns [expr {1e9 * [lindex $enable 0]}]
set done_ns [expr {1e9 * [lindex $done 0]}]
set first_ns [lindex $rows 0 0]
set last_ns [lindex $rows end 0]
set marks [join [list \
    "set arrow 1 from $enable_ns, graph 0 to $enable_ns, graph 1 nohead dt 2 lc rgb '#707070'" \
    "set arrow 2 from $done_ns, graph 0 to $done_ns, graph 1 nohead dt 2 lc rgb '#707070'"] \n]
plot::finish [join [list \
    [plot::terminal $output 720 540] \
    "set key bottom right" \
    "set multiplot layout 3,1 margins 0.1,0.97,0.09,0.97 spacing 0,0.03" \
    "set xrange \[$first_ns:$last_ns\]" \
    "set format x ''" \
    $marks \
    "set ylabel 'V(BBP) - V(BBN) (mV)'" \
    "set yrange \[$low:$high\]" \
    "set label 1 'CAL\\_EN' at $enable_ns, graph 0.92 left offset 0.5,0" \
    "set label 2 'DONE' at $done_ns, graph 0.92 left offset 0.5,0" \
    "plot '$table' using 1:2 with lines lc rgb '#b8c8e8' title 'instantaneous', \\" \
    "     '' using 1:3 with lines lw 2 lc rgb '#1f4e9c' title 'mean over one LO period'" \
    "unset label 1" \
    "unset label 2" \
    "set ylabel 'trim code'" \
    "set yrange \[-2:66\]" \
    "set ytics 0,16,64" \
    "plot '$table' using 1:4 with steps lw 2 lc rgb '#2a7a2a' notitle" \
    "set format x '%g'" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'SWAP'" \
    "set yrange \[-0.2:1.2\]" \
    "set ytics 0,1,1" \
    "plot '$table' using 1:5 with steps lw 2 lc rgb '#a05010' notitle" \
    "unset multiplot"] \n] $output $table
