# logic_rtl command bench: the calibration logic's self-checking benches and reset tests in Icarus
# Usage: tclsh benches/logic_rtl.tcl ?WORK_FOLDER?, which defaults to $SIGNOFF_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common command.tcl]

set work [command::work_folder logic_rtl $argv]

set benches [file join $root benches logic]
set sources [list [file join $root rtl cal_fsm.sv] [file join $root rtl cal_iq.sv] \
    [file join $benches offset_path.sv]]
set logs {}
foreach bench {cal_fsm_tb cal_fsm_reset_tb cal_iq_tb cal_iq_reset_tb} {
    set image [file join $work $bench.vvp]
    file delete $image
    command::run logic_rtl [file join $work $bench.compile.log] iverilog -g2012 -Wall -I $benches \
        -s $bench -o $image {*}$sources [file join $benches $bench.sv]
    command::run logic_rtl [file join $work $bench.log] vvp -n $image
    lappend logs [file join $work $bench.log]
}

if {[catch {exec tclsh [file join $root scripts logic_summary.tcl] {*}$logs} figures]} {
    command::fail logic_rtl $figures
}
puts $figures

# the first failed checks, for the record
set shown {}
foreach log $logs {
    set channel [open $log]
    lappend shown {*}[lsearch -all -inline -glob [split [read $channel] \n] FAIL*]
    close $channel
}
foreach line [lrange $shown 0 9] {
    puts stderr $line
}
