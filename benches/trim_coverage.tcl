# trim_coverage command bench: half trim range and pre-calibration offset of path I of the
# receiver, and the thresholds of a comparator alone, for one corner and mismatch sample.
#
# Usage (from the project root, run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set): tclsh benches/trim_coverage.tcl
#
# Two decks, each the kit header and the cells' netlist ahead of a body: range.sp runs the whole
# receiver with the LO on, and the shared threshold search (benches/common/comparator_thresholds.sp)
# runs a comparator alone at the baseband common mode that the range run printed. The search needs
# tight tolerances, which the whole receiver with the extracted core would carry slowly. The
# figures come from scripts/coverage_extract.tcl. Exits non-zero when a run fails or a record is
# missing.

set bench trim_coverage
source [file join [file dirname [info script]] common simulate.tcl]

cd $dir
compose benches/trim_coverage/range.sp range.sp {}
set text [simulate range.sp range.log]
set common [printed $text range_common_mode_v range.log]
set search [comparator_thresholds $common]

if {![file exists coverage_range.dat] || [file size coverage_range.dat] == 0} {
    command::fail trim_coverage "no coverage_range.dat"
}
puts "range_common_mode_v = $common"
set arguments [list coverage_range.dat 60e-9]
foreach name {span_mv threshold_plain_mv threshold_swapped_mv resolution_mv} {
    lappend arguments [dict get $search $name]
}
if {[catch {exec tclsh [file join $root scripts coverage_extract.tcl] {*}$arguments} figures]} {
    command::fail trim_coverage "$figures"
}
puts $figures
