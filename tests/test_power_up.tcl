# Power-up bench's common-mode error, on a stand-in receiver whose baseband sits a known distance
# from its VCM once the supply has ramped

source [file join $here stand_in.tcl]

set stand_in [file join $build power_up_receiver.spice]
stand_in_write $stand_in {.subckt orrery_rx RFIN LOIP LOIN LOQP LOQN BBIP BBIN BBQP BBQN CLK DI5 DI4 DI3 DI2 DI1
+ DI0 SWAPI DOUTI DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 SWAPQ DOUTQ IREF VDD VSS error_i=0 error_q=0
bvcm vcm VSS v = 0.3 * v(VDD)
bbip BBIP VSS v = v(vcm) + error_i + 2m * sin(2 * pi * 2.43e9 * time)
bbin BBIN VSS v = v(vcm) + error_i - 2m * sin(2 * pi * 2.43e9 * time)
bbqp BBQP VSS v = v(vcm) + error_q + 3m * cos(2 * pi * 2.43e9 * time)
bbqn BBQN VSS v = v(vcm) + error_q - 3m * cos(2 * pi * 2.43e9 * time)
rsupply VDD VSS 1k
rinput RFIN VSS 50
.ends orrery_rx
}

set power_tolerances {cm_error_i_mv 0.01 cm_error_q_mv 0.01 cm_error_mv 0.01 vcm_mv 0.01 idd_ma 0.001}
foreach {name errors expected} {
    power_up_q_worse {5m -12m} {cm_error_i_mv 5.0 cm_error_q_mv 12.0 cm_error_mv 12.0 vcm_mv 540.0 idd_ma 1.8}
    power_up_i_worse {-12m 5m} {cm_error_i_mv 12.0 cm_error_q_mv 5.0 cm_error_mv 12.0}
} {
    lassign $errors error_i error_q
    set result [stand_in_run $name power_up $stand_in {spice/core.spice spice/orrery_rx.spice} \
        [list {orrery_rx\s*$} "orrery_rx error_i=$error_i error_q=$error_q"]]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] $expected $power_tolerances
    }
}

# a receiver whose VCM node is missing must fail the measurement, not read zero
set broken [file join $build power_up_no_vcm.spice]
set channel [open $stand_in]
stand_in_write $broken [string map {"vcm" "vcm_internal"} [read $channel]]
close $channel
set result [stand_in_run power_up_no_vcm power_up $broken {spice/core.spice spice/orrery_rx.spice} {}]
report power_up_no_vcm [expr {[lindex $result 0] != 0 || ![regexp {\ncm_error_mv = } "\n[lindex $result 1]"]}] \
    [lindex $result 1]
