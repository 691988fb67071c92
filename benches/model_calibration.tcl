# model_calibration command bench: the receiver model, characterised at the run's corner and
# sample, calibrated by the logic in d_cosim, with model-only cases of the review's DR6

set bench model_calibration
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

cd $dir
set parameters [model::offset_parameters]
set failures [model::weight_failures $parameters]

# characterised case
set result [model::calibrate $parameters characterised]
set c1 [dict get $result c1]
set c2 [dict get $result c2]

# A trial within 0.1 mV of a threshold may go either way, since DOUT is 20 uV wide
foreach code [list $c1 $c2] name {threshold_plain threshold_swapped} search {first second} {
    set threshold [dict get $parameters $name]
    set low [model::search $parameters [expr {$threshold - 1e-4}]]
    set high [model::search $parameters [expr {$threshold + 1e-4}]]
    if {$code != $low && $code != $high} {
        lappend failures "the $search search ends at $code, the characterised model's at $low"
    }
}
puts "c1 = $c1"
puts "c2 = $c2"
puts "code = [dict get $result code]"
puts "time_ns = [dict get $result cal_time_ns]"
puts "end_margin_codes = [expr {min($c1, 63 - $c1, $c2, 63 - $c2)}]"
puts [format "residual_signed_mv = %.4f" [dict get $result residual_signed_mv]]
puts [format "residual_mv = %.4f" [dict get $result residual_mv]]

# Model-only cases: the null 0.99 step above a code with an ideal comparator, and comparator
# offsets of +20 and -20 mean steps about a null half way between codes. Each residual must lie
# within (-1, +0.5] step.
set step [model::step $parameters]
set null_code [model::crossing $parameters 0.0]
set base [expr {max(1, min(61, int(floor($null_code))))}]
foreach {name fraction comparator} {null_099 0.99 0 offset_plus_20 0.5 20 offset_minus_20 0.5 -20} {
    set below [model::level $parameters $base]
    set above [model::level $parameters [expr {$base + 1}]]
    set shift [expr {-($below + $fraction * ($above - $below))}]
    set case [dict merge $parameters [dict create \
        offset_code32 [expr {[dict get $parameters offset_code32] + $shift}] \
        threshold_plain [expr {$comparator * $step}] \
        threshold_swapped [expr {-$comparator * $step}]]]
    set result [model::calibrate $case $name]
    set final [dict get $result code]
    set error [expr {$final - [model::crossing $case 0.0]}]
    puts [format "%s_code = %d" $name $final]
    puts [format "%s_error_steps = %.3f" $name $error]
    if {!($error > -1.0 && $error <= 0.5)} {
        lappend failures [format "%s: the code ends %.3f steps from the null" $name $error]
    }
}

foreach failure $failures {
    puts "failed: $failure"
}
puts "failures = [llength $failures]"
