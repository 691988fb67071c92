# Calibration figures from a receiver record
#
# Usage: tclsh receiver_extract.tcl RECORD [LOG]
# The record holds time, vdiff (BBP - BBN), vcmp (the comparator's filtered input difference),
# clk, cal_en, done, swap, dout and d5 to d0. A record of the I/Q pair holds clk, cal_en and done
# once, and for each path vdiff_i, vcmp_i, swap_i, dout_i and di5 to di0 (and the same with q);
# each path's figures are printed with its suffix, and the worse of the two under the plain name.
# Digital levels are read at half the clock's high level. With LOG, a run log that reports a
# missing co-simulation image fails the run.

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

# The pair's columns when the record has vdiff_i, else the single path's
set path [waveform::locate [lindex $argv 0]]
set pair 0
if {[file readable $path]} {
    set channel [open $path]
    set pair [expr {[lsearch -exact [string tolower [gets $channel]] vdiff_i] >= 0}]
    close $channel
}
if {$pair} {
    set suffixes {i q}
    set required {time clk cal_en done}
    foreach suffix $suffixes {
        lappend required vdiff_$suffix vcmp_$suffix swap_$suffix dout_$suffix
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend required d$suffix$bit
        }
    }
} else {
    set suffixes {{}}
    set required {time vdiff vcmp clk cal_en done swap dout d5 d4 d3 d2 d1 d0}
}
set record [waveform::read $path $required]
set times [dict get $record time]
set end [lindex $times end]
set clk [dict get $record clk]
set high [tcl::mathfunc::max {*}$clk]
set level [expr {0.5 * $high}]
if {$high < 0.5} {
    waveform::fail "the clock never rises (highest level $high V)"
}

# Column NAME of the path under study
proc column {name} {
    global suffix
    if {$suffix eq ""} {
        return $name
    }
    if {[regexp {^d([0-5])$} $name -> bit]} {
        return d$suffix$bit
    }
    return ${name}_$suffix
}

proc logic {name time} {
    global record times level
    return [expr {[waveform::at $times [dict get $record [column $name]] $time] > $level}]
}

proc code_at {time} {
    set code 0
    foreach bit {d5 d4 d3 d2 d1 d0} {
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

# Decisions are read on the falling edges up to DONE, counting back: the second search's check,
# its six decisions, one settling edge, the first search's check and its six decisions
set falls {}
foreach time [waveform::crossings $times $clk $level fall] {
    if {$time > $enable && $time <= $done + 1e-10} {
        lappend falls $time
    }
}
set count [llength $falls]
if {$count < 16} {
    waveform::fail "only $count falling clock edges between cal_en and DONE"
}
set search_1 [lrange $falls [expr {$count - 15}] [expr {$count - 10}]]
set check_1 [lindex $falls [expr {$count - 9}]]
set search_2 [lrange $falls [expr {$count - 7}] [expr {$count - 2}]]
set check_2 [lindex $falls end]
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

proc path_name {} {
    global suffix
    return [expr {$suffix eq "" ? "" : "path [string toupper $suffix]: "}]
}

# One search: returns its final code; keeps each decision's trial code and settled input
proc search {edges first} {
    global decisions
    set index 5
    foreach edge $edges {
        set read_time [expr {$edge - 0.2e-9}]
        set trial [code_at $read_time]
        set out [logic dout $read_time]
        set swapped [logic swap $read_time]
        if {$swapped == $first} {
            waveform::fail "[path_name]SWAP is $swapped during the [expr {$first ? {first} : {second}}] search"
        }
        if {(($trial >> $index) & 1) != 1} {
            waveform::fail "[path_name]trial code $trial at $edge s does not have bit $index set"
        }
        set clear [expr {$first ? $out : !$out}]
        set decided [expr {$clear ? $trial & ~(1 << $index) : $trial}]
        lappend decisions [list [last_rise_before $edge] $trial $swapped $out]
        incr index -1
    }
    return $decided
}

# The redundant check after a search that ended at DECIDED, read at EDGE: its trial must be the
# side of the result that bit 0 did not test, and a rejected trial steps down by one
proc check {edge decided first} {
    global decisions
    set read_time [expr {$edge - 0.2e-9}]
    set trial [code_at $read_time]
    set expected [expr {($decided & 1) && $decided != 63 ? $decided + 1 : $decided}]
    if {$trial != $expected} {
        waveform::fail "[path_name]check code $trial at $edge s, where the search ended at $decided"
    }
    set out [logic dout $read_time]
    set swapped [logic swap $read_time]
    lappend decisions [list [last_rise_before $edge] $trial $swapped $out]
    set clear [expr {$first ? $out : !$out}]
    return [expr {$clear && $trial > 0 ? $trial - 1 : $trial}]
}

# Figures of the path under study, as a dict
proc path_figures {} {
    global decisions search_1 search_2 check_1 check_2 done enable record times settle window
    set decisions {}
    set code_1 [check $check_1 [search $search_1 1] 1]
    set code_2 [check $check_2 [search $search_2 0] 0]
    set final [code_at [expr {$done + 2e-9}]]
    if {$final != (($code_1 + $code_2 + 1) >> 1)} {
        waveform::fail "[path_name]final code $final is not the rounded average of $code_1 and $code_2"
    }
    foreach code [list $code_1 $code_2] {
        if {$code == 0 || $code == 63} {
            waveform::fail "[path_name]a search ended at code $code, the end of the range (searches: $code_1, $code_2)"
        }
    }

    # Trim step from the settled baseband at each decision, by a straight-line fit against the code
    set vdiff [dict get $record [column vdiff]]
    set vcmp [dict get $record [column vcmp]]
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
        waveform::fail "[path_name]the trial codes do not spread enough to fit a trim step"
    }
    set step [expr {($points * $sum_xy - $sum_x * $sum_y) / $denominator}]
    if {$step <= 0} {
        waveform::fail "[path_name]the baseband falls as the code rises (step [expr {1e3 * $step}] mV): the trim polarity is reversed"
    }
    set margin [expr {$step * min($code_1, 62 - $code_1, $code_2, 62 - $code_2)}]

    set precal [waveform::mean $times $vdiff [expr {$enable - 20e-9}] $enable]
    set residual [waveform::mean $times $vdiff [expr {$done + $settle}] [expr {$done + $settle + $window}]]
    return [dict create \
        precal_mv [format %.3f [expr {1e3 * $precal}]] \
        c1 $code_1 \
        c2 $code_2 \
        code $final \
        lsb_mv [format %.4f [expr {1e3 * $step}]] \
        margin_mv [format %.3f [expr {1e3 * $margin}]] \
        ripple_spread_mv [format %.4f [expr {1e3 * $spread}]] \
        ripple_spread_lsb [format %.4f [expr {$spread / $step}]] \
        residual_signed_mv [format %.4f [expr {1e3 * $residual}]] \
        residual_mv [format %.4f [expr {1e3 * abs($residual)}]]]
}

set names {precal_mv c1 c2 code cal_time_ns lsb_mv margin_mv ripple_spread_mv ripple_spread_lsb
    residual_signed_mv residual_mv}
set time [format %.2f [expr {1e9 * ($done - $enable)}]]
if {!$pair} {
    set suffix ""
    set figures [path_figures]
    dict set figures cal_time_ns $time
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
    exit 0
}

# Each path, then the worse: the larger residual (with its sign) and ripple, the smaller margin
foreach suffix $suffixes {
    set figures($suffix) [path_figures]
    foreach name $names {
        if {$name ne "cal_time_ns"} {
            puts "${name}_$suffix = [dict get $figures($suffix) $name]"
        }
    }
}
set worse [expr {[dict get $figures(q) residual_mv] > [dict get $figures(i) residual_mv] ? "q" : "i"}]
puts "cal_time_ns = $time"
puts "residual_signed_mv = [dict get $figures($worse) residual_signed_mv]"
puts "residual_mv = [dict get $figures($worse) residual_mv]"
foreach name {ripple_spread_mv ripple_spread_lsb} {
    puts "$name = [tcl::mathfunc::max [dict get $figures(i) $name] [dict get $figures(q) $name]]"
}
puts "margin_mv = [tcl::mathfunc::min [dict get $figures(i) margin_mv] [dict get $figures(q) margin_mv]]"
