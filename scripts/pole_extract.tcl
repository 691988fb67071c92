# Baseband pole from code steps with the LO running
#
# Usage: tclsh pole_extract.tcl RECORD STEP_TIMES SETTLED_TIMES LO_PERIOD [LOG CAPACITANCE]
# STEP_TIMES and SETTLED_TIMES are comma-separated lists of equal length, one entry a step. The
# record holds time and either vdiff (one path) or vdiffi and vdiffq (the I and Q pairs). The LO
# ripple is removed by a running mean over one LO period, and the time constant is fitted to each
# step between 20% and 80% of its height; the level before a step is averaged over 10 ns, the level
# after it over the 10 ns that end at its settled time. The worse pole of every step and path is
# pole_mhz. With a run log that prints iu_ua and lsb_mv (or lsb_i_mv and lsb_q_mv), pi times pole
# times trim step times CAPACITANCE over the unit current is printed too.

source [file join [file dirname [info script]] waveform.tcl]

# Height and pole of one step: {height pole}
proc fit_step {times vdiff step settled period label} {
    if {$settled < $step + 10e-9} {
        waveform::fail "$label: the settled level must end 10 ns or more after the step"
    }
    if {[lindex $times end] < $settled} {
        waveform::fail "the record ends at [lindex $times end] s, before the settled level at $settled s"
    }
    if {[lindex $times 0] > $step - 10e-9} {
        waveform::fail "the record starts less than 10 ns before the step at $step s"
    }
    set before [waveform::mean $times $vdiff [expr {$step - 10e-9}] $step]
    set after [waveform::mean $times $vdiff [expr {$settled - 10e-9}] $settled]
    set height [expr {$after - $before}]
    if {abs($height) < 1e-3} {
        waveform::fail "$label: the step is only [expr {1e3 * $height}] mV high"
    }

    # running mean over one LO period, sampled every 10 ps from the step on
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    set points 0
    for {set time [expr {$step + $period}]} {$time < $settled - 10e-9} {set time [expr {$time + 10e-12}]} {
        set smooth [waveform::mean $times $vdiff [expr {$time - $period}] $time]
        set progress [expr {($smooth - $before) / $height}]
        if {$progress >= 0.2 && $progress <= 0.8} {
            set y [expr {log(1.0 - $progress)}]
            set sum_t [expr {$sum_t + $time}]
            set sum_y [expr {$sum_y + $y}]
            set sum_tt [expr {$sum_tt + $time * $time}]
            set sum_ty [expr {$sum_ty + $time * $y}]
            incr points
        }
        if {$progress > 0.9} {
            break
        }
    }
    if {$points < 5} {
        waveform::fail "$label: only $points samples between 20% and 80% of the step: too fast to fit or no step"
    }
    set slope [expr {($points * $sum_ty - $sum_t * $sum_y) / ($points * $sum_tt - $sum_t * $sum_t)}]
    if {$slope >= 0} {
        waveform::fail "$label: the step does not settle"
    }
    return [list $height [expr {-$slope / (2.0 * acos(-1))}]]
}

if {$argc != 4 && $argc != 6} {
    waveform::fail "usage: pole_extract.tcl RECORD STEP_TIMES SETTLED_TIMES LO_PERIOD \[LOG CAPACITANCE\]"
}
lassign $argv path step_list settled_list period log_path capacitance
set steps [split $step_list ,]
set settles [split $settled_list ,]
if {[llength $steps] != [llength $settles]} {
    waveform::fail "[llength $steps] step times but [llength $settles] settled times"
}
foreach value [list {*}$steps {*}$settles $period] {
    if {![string is double -strict $value] || $value <= 0} {
        waveform::fail "'$value' is not a positive number"
    }
}

set header [waveform::columns $path]
if {"vdiffi" in $header || "vdiffq" in $header} {
    set columns {vdiffi vdiffq}
    set suffixes {_i _q}
} else {
    set columns {vdiff}
    set suffixes {""}
}
set record [waveform::read $path [list time {*}$columns]]
set times [dict get $record time]

# A step is named by its direction when there are several
set worst Inf
foreach column $columns suffix $suffixes {
    set vdiff [dict get $record $column]
    set path_worst Inf
    set directions {}
    foreach step $steps settled $settles {
        lassign [fit_step $times $vdiff $step $settled $period "$column at $step s"] height pole
        if {[llength $steps] == 1} {
            set name ""
        } else {
            set name [expr {$height > 0 ? "_rise" : "_fall"}]
            if {$name in $directions} {
                waveform::fail "$column has two steps that [string range $name 1 end]; one each way is expected"
            }
            lappend directions $name
        }
        puts [format "step%s%s_mv = %.3f" $name $suffix [expr {1e3 * $height}]]
        puts [format "pole%s%s_mhz = %.2f" $name $suffix [expr {1e-6 * $pole}]]
        set path_worst [expr {min($path_worst, $pole)}]
    }
    if {[llength $steps] > 1 && $suffix ne ""} {
        puts [format "pole%s_mhz = %.2f" $suffix [expr {1e-6 * $path_worst}]]
    }
    set pole_of($suffix) $path_worst
    set worst [expr {min($worst, $path_worst)}]
}
if {[llength $steps] > 1 || [llength $columns] > 1} {
    puts [format "pole_mhz = %.2f" [expr {1e-6 * $worst}]]
}

if {$log_path ne ""} {
    set log_path [waveform::locate $log_path]
    if {![file readable $log_path]} {
        waveform::fail "no run log at $log_path"
    }
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    set names {}
    foreach suffix $suffixes {
        lappend names lsb${suffix}_mv
    }
    lappend names iu_ua
    foreach name $names {
        if {![regexp "\n$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            waveform::fail "the run log has no figure $name"
        }
        set figure($name) $value
    }
    if {$figure(iu_ua) <= 0} {
        waveform::fail "unit current $figure(iu_ua) uA is not positive"
    }
    set lowest Inf
    foreach suffix $suffixes {
        set ratio [expr {acos(-1) * $pole_of($suffix) * 1e-3 * $figure(lsb${suffix}_mv) * $capacitance \
            / (1e-6 * $figure(iu_ua))}]
        if {$suffix ne ""} {
            puts [format "pole_lsb_ratio%s = %.3f" $suffix $ratio]
        }
        set lowest [expr {min($lowest, $ratio)}]
    }
    puts [format "pole_lsb_ratio = %.3f" $lowest]
}
