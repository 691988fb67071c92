# receiver_latency command bench: the receiver bench with the calibration logic's clock delayed by
# the routed clock tree's latency, the larger of the flow's two corners

set bench receiver_latency
source [file join [file dirname [info script]] common simulate.tcl]

set latency 0.61e-9

cd $dir
compose benches/receiver.sp receiver.sp [list ".param clock_latency=$latency"]
set in [open receiver.sp]
set composed [read $in]
close $in
if {[regexp -all -line {^\.param clock_latency=} $composed] != 1 || ![regexp -line "^\\.param clock_latency=$latency\$" $composed]} {
    command::fail $bench "the composed deck does not carry the latency once"
}

file delete receiver.dat
simulate receiver.sp run.log
if {[catch {exec tclsh [file join $root scripts receiver_extract.tcl] receiver.dat run.log} figures]} {
    command::fail $bench $figures
}
puts [format "clock_latency_ns = %.2f" [expr {1e9 * $latency}]]
puts $figures
