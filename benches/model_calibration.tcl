# model_calibration command bench: the receiver model's I and Q paths, characterised at the run's
# corner and sample, calibrated together by the logic of the pair in d_cosim, with model-only
# cases of the review's DR6

set bench model_calibration
source [file join [file dirname [info script]] common simulate.tcl]
source [file join [file dirname [info script]] model characterise.tcl]

cd $dir
set paths [model::offset_parameters]
set failures [model::drift_failures $paths]
foreach path {i q} {
    foreach failure [model::weight_failures [dict get $paths $path]] {
        lappend failures "path $path: $failure"
    }
}

# characterised case
set result [model::calibrate $paths characterised]

# A trial within 0.1 mV of a threshold may go either way, since DOUT is 20 uV wide
set margins {}
foreach path {i q} {
    set parameters [dict get $paths $path]
    set c1 [dict get $result c1_$path]
    set c2 [dict get $result c2_$path]
    foreach code [list $c1 $c2] name {threshold_plain threshold_swapped} search {first second} {
        set threshold [dict get $parameters $name]
        set low [model::search $parameters [expr {$threshold - 1e-4}]]
        set high [model::search $parameters [expr {$threshold + 1e-4}]]
        if {$code != $low && $code != $high} {
            lappend failures "path $path: the $search search ends at $code, the characterised model's at $low"
        }
    }
    puts "c1_$path = $c1"
    puts "c2_$path = $c2"
    puts "code_$path = [dict get $result code_$path]"
    lappend margins [expr {min($c1, 63 - $c1, $c2, 63 - $c2)}]
    puts "end_margin_codes_$path = [lindex $margins end]"
    puts [format "residual_mv_%s = %.4f" $path [dict get $result residual_mv_$path]]
}
puts "time_ns = [dict get $result cal_time_ns]"
puts "end_margin_codes = [tcl::mathfunc::min {*}$margins]"
puts [format "residual_signed_mv = %.4f" [dict get $result residual_signed_mv]]
puts [format "residual_mv = %.4f" [dict get $result residual_mv]]

# Model-only cases: the null 0.99 step above a code with an ideal comparator, and comparator
# offsets of +20 and -20 mean steps about a null half way between codes. Each residual must lie
# within (-1, +0.5] step. Each run gives the two paths different cases.
set cases {null_099 {0.99 0} offset_plus_20 {0.5 20} offset_minus_20 {0.5 -20}}
set names [dict keys $cases]
foreach first $names second [concat [lrange $names 1 end] [lindex $names 0]] {
    set shifted {}
    set nulls {}
    foreach path {i q} name [list $first $second] {
        lassign [dict get $cases $name] fraction comparator
        set parameters [dict get $paths $path]
        set step [model::step $parameters]
        set null_code [model::crossing $parameters 0.0]
        set base [expr {max(1, min(61, int(floor($null_code))))}]
        set below [model::level $parameters $base]
        set above [model::level $parameters [expr {$base + 1}]]
        set shift [expr {-($below + $fraction * ($above - $below))}]
        set case [dict merge $parameters [dict create \
            offset_code32 [expr {[dict get $parameters offset_code32] + $shift}] \
            threshold_plain [expr {$comparator * $step}] \
            threshold_swapped [expr {-$comparator * $step}]]]
        dict set shifted $path $case
    }
    # A search that runs into the end of the range is a failed case, not a failed bench
    set result [model::calibrate $shifted ${first}_$second 1]
    if {[dict exists $result error]} {
        lappend failures "${first} and $second: [dict get $result error]"
        continue
    }
    foreach path {i q} name [list $first $second] {
        set final [dict get $result code_$path]
        set error [expr {$final - [model::crossing [dict get $shifted $path] 0.0]}]
        puts [format "%s_code_%s = %d" $name $path $final]
        puts [format "%s_error_steps_%s = %.3f" $name $path $error]
        if {!($error > -1.0 && $error <= 0.5)} {
            lappend failures [format "%s on path %s: the code ends %.3f steps from the null" $name $path $error]
        }
    }
}

foreach failure $failures {
    puts "failed: $failure"
}
puts "failures = [llength $failures]"
