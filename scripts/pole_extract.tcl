# Baseband pole from a code step with the LO running
#
# Usage: tclsh pole_extract.tcl RECORD STEP_TIME SETTLED_TIME LO_PERIOD [LOG CAPACITANCE]
# The record holds time and vdiff. The LO ripple is removed by a running mean over one LO period,
# and the time constant is fitted to the step between 20% and 80% of its height; the level before
# the step is averaged over 10 ns, the level after it over the 10 ns that end at SETTLED_TIME. With a
# run log that prints lsb_mv and iu_ua, pi times pole times trim step times CAPACITANCE over the unit
# current is printed too.

source [file join [file dirname [info script]] waveform.tcl]

if {$argc != 4 && $argc != 6} {
    waveform::fail "usage: pole_extract.tcl RECORD STEP_TIME SETTLED_TIME LO_PERIOD \[LOG CAPACITANCE\]"
}
lassign $argv path step settled period log_path capacitance
foreach value [list $step $settled $period] {
    if {![string is double -strict $value] || $value <= 0} {
        waveform::fail "'$value' is not a positive number"
    }
}
if {$settled < $step + 10e-9} {
    waveform::fail "the settled level must end 10 ns or more after the step"
}

set record [waveform::read $path {time vdiff}]
set times [dict get $record time]
set vdiff [dict get $record vdiff]
if {[lindex $times end] < $settled} {
    waveform::fail "the record ends at [lindex $times end] s, before the settled level at $settled s"
}
if {[lindex $times 0] > $step - 10e-9} {
    waveform::fail "the record starts less than 10 ns before the step"
}

set before [waveform::mean $times $vdiff [expr {$step - 10e-9}] $step]
set after [waveform::mean $times $vdiff [expr {$settled - 10e-9}] $settled]
set height [expr {$after - $before}]
if {abs($height) < 1e-3} {
    waveform::fail "the step is only [expr {1e3 * $height}] mV high"
}

# Running mean over one LO period, sampled every 10 ps from the step on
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
    waveform::fail "only $points samples between 20% and 80% of the step: too fast to fit or no step"
}
set slope [expr {($points * $sum_ty - $sum_t * $sum_y) / ($points * $sum_tt - $sum_t * $sum_t)}]
if {$slope >= 0} {
    waveform::fail "the step does not settle"
}
set pole [expr {-$slope / (2.0 * acos(-1))}]
puts [format "step_mv = %.3f" [expr {1e3 * $height}]]
puts [format "pole_mhz = %.2f" [expr {1e-6 * $pole}]]

if {$log_path ne ""} {
    set log_path [waveform::locate $log_path]
    if {![file readable $log_path]} {
        waveform::fail "no run log at $log_path"
    }
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    foreach name {lsb_mv iu_ua} {
        if {![regexp "\n$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            waveform::fail "the run log has no figure $name"
        }
        set figure($name) $value
    }
    if {$figure(iu_ua) <= 0} {
        waveform::fail "unit current $figure(iu_ua) uA is not positive"
    }
    set ratio [expr {acos(-1) * $pole * 1e-3 * $figure(lsb_mv) * $capacitance / (1e-6 * $figure(iu_ua))}]
    puts [format "pole_lsb_ratio = %.3f" $ratio]
}
