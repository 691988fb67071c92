# One calibration of the receiver model in d_cosim. Returns the figures of
# scripts/receiver_extract.tcl as a dict; a failed run or extraction fails the bench.
proc model::calibrate {parameters name} {
    global root
    compose benches/model/calibration.sp calibration_$name.sp [parameter_lines $parameters]
    file delete calibration.dat
    simulate calibration_$name.sp calibration_$name.log
    if {![file exists calibration.dat] || [file size calibration.dat] == 0} {
        puts stderr "$::bench: calibration_$name.log left no record"
        exit 1
    }
    file rename -force calibration.dat calibration_$name.dat
    if {[catch {exec tclsh [file join $root scripts receiver_extract.tcl] calibration_$name.dat calibration_$name.log} text]} {
        puts stderr "$::bench: $name: $text"
        exit 1
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {c1 c2 code cal_time_ns residual_mv residual_signed_mv} {
        if {![dict exists $figures $key]} {
            puts stderr "$::bench: $name: no $key from the record"
            exit 1
        }
    }
    return $figures
}
