# Calibration figures from a receiver record
#
# Usage: tclsh receiver_extract.tcl RECORD [LOG]
# The record holds time, vdiff (BBP - BBN), vcmp (the comparator's filtered input difference),
# clk, cal_en, done, swap, dout and d5 to d0. Digital levels are read at half the clock's high
# level. With LOG, a run log that reports a missing co-simulation image fails the run.

source [file join [file dirname [info script]] waveform.tcl]

set settle 10e-9
set window 30e-9

if {$argc < 1 || $argc > 2} {
    waveform::fail "usage: receiver_extract.tcl RECORD [LOG]"
}
if {$argc == 2} {
    set log_path [waveform::locate [lindex $argv 1]]
    if {![file readable $log_path]} {
        waveform::fail "no run log at $log_path"
    }
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    # d_cosim runs on with its outputs at 0 when its image is missing
    if {[string first "Unable to open" $log] >= 0} {
        waveform::fail "the calibration logic did not load: [lindex [regexp -inline {[^\n]*Unable to open[^\n]*} $log] 0]"
    }
}

set bits {d5 d4 d3 d2 d1 d0}
set record [waveform::read [lindex $argv 0] [list time vdiff vcmp clk cal_en done swap dout {*}$bits]]
set times [dict get $record time]
set end [lindex $times end]
set clk [dict get $record clk]
set high [tcl::mathfunc::max {*}$clk]
set level [expr {0.5 * $high}]
if {$high < 0.5} {
    waveform::fail "the clock never rises (highest level $high V)"
}

proc logic {name time} {
    global record times level
    return [expr {[waveform::at $times [dict get $record $name] $time] > $level}]
}

proc code_at {time} {
    global bits
    set code 0
    foreach bit $bits {
        set code [expr {2 * $code + [logic $bit $time]}]
    }
    return $code
}

# Enable and done
set enable_rises [waveform::crossings $times [dict get $record cal_en] $level rise]
if {[llength $enable_rises] != 1} {
    waveform::fail "cal_en rises [llength $enable_rises] times, not once"
}
set enable [lindex $enable_rises 0]
set done_rises [waveform::crossings $times [dict get $record done] $level rise]
if {[llength $done_rises] == 0} {
    waveform::fail "DONE never rose: the record ends at $end s"
}
set done [lindex $done_rises 0]
if {$end < $done + $settle + $window} {
    waveform::fail "the record is truncated: it ends at $end s, before the offset window closes at [expr {$done + $settle + $window}] s"
}
if {$enable < 20e-9 + [lindex $times 0]} {
    waveform::fail "cal_en rises before 20 ns of pre-calibration record"
}

# Decisions are read on the falling edges up to DONE: six for the second search, one settling
# edge, six for the first search
set falls {}
foreach time [waveform::crossings $times $clk $level fall] {
    if {$time > $enable && $time <= $done + 1e-10} {
        lappend falls $time
    }
}
set count [llength $falls]
if {$count < 14} {
    waveform::fail "only $count falling clock edges between cal_en and DONE"
}
set search_1 [lrange $falls [expr {$count - 13}] [expr {$count - 8}]]
set search_2 [lrange $falls [expr {$count - 6}] end]
set rises [waveform::crossings $times $clk $level rise]

proc last_rise_before {time} {
    global rises
    set found {}
    foreach rise $rises {
        if {$rise < $time} {
            set found $rise
        }
    }
    if {$found eq ""} {
        waveform::fail "no rising clock edge before $time s"
    }
    return $found
}

# One search: returns its final code; keeps each decision's trial code and settled input
set decisions {}
proc search {edges first} {
    global decisions
    set index 5
    foreach edge $edges {
        set read_time [expr {$edge - 0.2e-9}]
        set trial [code_at $read_time]
        set out [logic dout $read_time]
        set swapped [logic swap $read_time]
        if {$swapped == $first} {
            waveform::fail "SWAP is $swapped during the [expr {$first ? {first} : {second}}] search"
        }
        if {(($trial >> $index) & 1) != 1} {
            waveform::fail "trial code $trial at $edge s does not have bit $index set"
        }
        set clear [expr {$first ? $out : !$out}]
        set decided [expr {$clear ? $trial & ~(1 << $index) : $trial}]
        lappend decisions [list [last_rise_before $edge] $trial $swapped $out]
        incr index -1
    }
    return $decided
}

set code_1 [search $search_1 1]
set code_2 [search $search_2 0]
set final [code_at [expr {$done + 2e-9}]]
if {$final != (($code_1 + $code_2 + 1) >> 1)} {
    waveform::fail "final code $final is not the rounded average of $code_1 and $code_2"
}
foreach code [list $code_1 $code_2] {
    if {$code == 0 || $code == 63} {
        waveform::fail "a search ended at code $code, the end of the range (searches: $code_1, $code_2)"
    }
}

# Trim step from the settled baseband at each decision, by a straight-line fit against the code
set vdiff [dict get $record vdiff]
set vcmp [dict get $record vcmp]
set sum_x 0.0
set sum_y 0.0
set sum_xx 0.0
set sum_xy 0.0
set spread 0.0
foreach decision $decisions {
    lassign $decision rise trial swapped out
    set settled [waveform::mean $times $vdiff [expr {$rise - 2e-9}] $rise]
    set sum_x [expr {$sum_x + $trial}]
    set sum_y [expr {$sum_y + $settled}]
    set sum_xx [expr {$sum_xx + $trial * $trial}]
    set sum_xy [expr {$sum_xy + $trial * $settled}]

    # LO ripple and kickback at the sampling instant, against the high half cycle's mean
    set deviation [expr {[waveform::at $times $vcmp $rise] - [waveform::mean $times $vcmp $rise [expr {$rise + 10e-9}]]}]
    set spread [expr {max($spread, abs($deviation))}]
}
set points [llength $decisions]
set denominator [expr {$points * $sum_xx - $sum_x * $sum_x}]
if {$denominator <= 0} {
    waveform::fail "the trial codes do not spread enough to fit a trim step"
}
set step [expr {($points * $sum_xy - $sum_x * $sum_y) / $denominator}]
if {$step <= 0} {
    waveform::fail "the baseband falls as the code rises (step [expr {1e3 * $step}] mV): the trim polarity is reversed"
}
set margin [expr {$step * min($code_1, 62 - $code_1, $code_2, 62 - $code_2)}]

set precal [waveform::mean $times $vdiff [expr {$enable - 20e-9}] $enable]
set residual [waveform::mean $times $vdiff [expr {$done + $settle}] [expr {$done + $settle + $window}]]

puts [format "precal_mv = %.3f" [expr {1e3 * $precal}]]
puts "c1 = $code_1"
puts "c2 = $code_2"
puts "code = $final"
puts [format "cal_time_ns = %.2f" [expr {1e9 * ($done - $enable)}]]
puts [format "lsb_mv = %.4f" [expr {1e3 * $step}]]
puts [format "margin_mv = %.3f" [expr {1e3 * $margin}]]
puts [format "ripple_spread_mv = %.4f" [expr {1e3 * $spread}]]
puts [format "ripple_spread_lsb = %.4f" [expr {$spread / $step}]]
puts [format "residual_signed_mv = %.4f" [expr {1e3 * $residual}]]
puts [format "residual_mv = %.4f" [expr {1e3 * abs($residual)}]]
