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

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim_coverage: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# Writes DECK: the body's title line, the header, the netlist, any extra lines, then the body with
# its includes made absolute
proc compose {body deck extra} {
    global root env
    set in [open [file join $root $body]]
    set lines [split [read $in] \n]
    close $in
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach line $extra { puts $out $line }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        puts $out $line
    }
    close $out
}

# Runs ngspice on DECK in the run folder; fails on a non-zero exit or an error line in its log
proc simulate {deck log} {
    global dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$status} {
        puts stderr "trim_coverage: ngspice failed on $deck: $message (see $log)"
        exit 1
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {simulation(\(s\))? aborted|[Tt]imestep too small} $line]} {
            puts stderr "trim_coverage: $deck: $line (see $log)"
            exit 1
        }
    }
    return $text
}

cd $dir
compose benches/trim_coverage/range.sp range.sp {}
set text [simulate range.sp range.log]
if {![regexp -line {^range_common_mode_v = (\S+)$} $text -> common] || ![string is double -strict $common]} {
    puts stderr "trim_coverage: range.log prints no common mode"
    exit 1
}
compose benches/trim_coverage/threshold.sp threshold.sp [list ".param common_mode=$common"]
simulate threshold.sp threshold.log

foreach record {coverage_range.dat coverage_thresholds.dat} {
    if {![file exists $record] || [file size $record] == 0} {
        puts stderr "trim_coverage: no $record"
        exit 1
    }
}
puts "range_common_mode_v = $common"
if {[catch {exec tclsh [file join $root scripts coverage_extract.tcl] coverage_range.dat coverage_thresholds.dat 60e-9} figures]} {
    puts stderr "trim_coverage: $figures"
    exit 1
}
puts $figures
