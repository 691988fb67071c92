# trim_coverage command bench: half trim range and pre-calibration offset of the receiver, and the
# thresholds of a comparator alone, for one corner and mismatch sample.
#
# Usage (from the project root, run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set): tclsh benches/trim_coverage.tcl
#
# Two decks, each the kit header and the cells' netlist ahead of a body from benches/trim_coverage/:
# range.sp runs the whole receiver with the LO on; threshold.sp runs a comparator alone, at the
# baseband common mode that the range run printed. The comparator's search needs 620 ns of tight
# tolerances; on its own it does not carry the extracted core through them. The figures come from
# scripts/coverage_extract.tcl. Exits non-zero when a run fails or a record is missing.

set bench trim_coverage
source [file join [file dirname [info script]] common simulate.tcl]

cd $dir
compose benches/trim_coverage/range.sp range.sp {}
set text [simulate range.sp range.log]
set common [printed $text range_common_mode_v range.log]
compose benches/trim_coverage/threshold.sp threshold.sp [list ".param common_mode=$common"]
simulate threshold.sp threshold.log

foreach record {coverage_range.dat coverage_thresholds.dat} {
    if {![file exists $record] || [file size $record] == 0} {
        command::fail trim_coverage "no $record"
    }
}
puts "range_common_mode_v = $common"
if {[catch {exec tclsh [file join $root scripts coverage_extract.tcl] coverage_range.dat coverage_thresholds.dat 60e-9} figures]} {
    command::fail trim_coverage "$figures"
}
puts $figures
