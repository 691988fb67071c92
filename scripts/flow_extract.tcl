# Routing violations, slack, cells and area of the calibration logic, from the stock flow's reports
# Usage: tclsh scripts/flow_extract.tcl REPORTS_FOLDER LOGS_FOLDER RESULTS_FOLDER

package require json

proc fail {message} {
    puts stderr "flow_extract: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc number {value where} {
    if {![string is double -strict $value]} {
        fail "$where: '$value' is not a number"
    }
    return $value
}

# Sections of a finish report, each under a rule of '=' and its title, keyed by the title
proc sections {text} {
    set found [dict create]
    set title ""
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {^=+$} $previous] && [regexp {^finish (.+)$} $line -> name]} {
            set title $name
            dict set found $title ""
        } elseif {$title ne "" && ![regexp {^[=-]+$} $line]} {
            dict append found $title "$line\n"
        }
        set previous $line
    }
    return $found
}

proc section {found title path} {
    if {![dict exists $found $title] || [string trim [dict get $found $title]] eq ""} {
        fail "$path has no section '$title'"
    }
    return [dict get $found $title]
}

# Worst slack of every path that a report_checks section prints
proc worst_path_slack {text where} {
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $text]
    if {[llength $slacks] == 0} {
        fail "$where prints no path slack"
    }
    set worst Inf
    foreach {line slack} $slacks {
        set worst [expr {min($worst, [number $slack $where])}]
    }
    return $worst
}

proc metric {metrics name path} {
    if {![dict exists $metrics $name]} {
        fail "$path has no metric $name"
    }
    return [number [dict get $metrics $name] "$path $name"]
}

if {$argc != 3} {
    fail "usage: tclsh scripts/flow_extract.tcl REPORTS_FOLDER LOGS_FOLDER RESULTS_FOLDER"
}
lassign $argv reports logs results

# Routing: the router's last count and its own violation report must agree on the worse
set route_log [file join $logs 5_2_route.log]
set text [read_text $route_log]
if {![regexp -line {Complete detail routing} $text]} {
    fail "$route_log: detailed routing did not complete"
}
set counts [regexp -all -inline -line {Number of violations = (\S+?)\.?$} $text]
if {[llength $counts] == 0} {
    fail "$route_log gives no count of violations"
}
set route_violations [number [lindex $counts end] $route_log]
set drc_report [file join $reports 5_route_drc.rpt]
set listed [llength [regexp -all -inline -line {^\s*violation type:} [read_text $drc_report]]]
set route_violations [expr {max(int($route_violations), $listed)}]

# Timing over both corners, as the final report prints it
set finish_report [file join $reports 6_finish.rpt]
set text [read_text $finish_report]
set found [sections $text]
foreach corner {slow fast} {
    if {![regexp -line "^Corner: $corner\$" $text]} {
        fail "$finish_report was not timed at the $corner corner"
    }
}
if {![regexp -line {^worst slack max (\S+)$} [section $found report_worst_slack $finish_report] -> setup]} {
    fail "$finish_report: report_worst_slack gives no setup slack"
}
set setup [number $setup "$finish_report worst slack"]
set setup [expr {min($setup, [worst_path_slack [section $found "report_checks -path_delay max" $finish_report] "$finish_report setup paths"])}]
set hold [worst_path_slack [section $found "report_checks -path_delay min" $finish_report] "$finish_report hold paths"]

set metrics_path [file join $logs 6_report.json]
if {[catch {json::json2dict [read_text $metrics_path]} metrics]} {
    fail "$metrics_path is not JSON: $metrics"
}
set setup [expr {min($setup, [metric $metrics finish__timing__setup__ws $metrics_path])}]
set hold [expr {min($hold, [metric $metrics finish__timing__hold__ws $metrics_path])}]

# The derate must have reached the final constraints
set constraints [file join $results 6_final.sdc]
set sdc [read_text $constraints]
foreach {kind value} {early 0.95 late 1.05} {
    if {![regexp -line "^set_timing_derate -$kind (\\S+)\$" $sdc -> factor] || abs($factor - $value) > 1e-6} {
        fail "$constraints has no $kind derate of $value"
    }
}

puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "cells = [expr {int([metric $metrics finish__design__instance__count__stdcell $metrics_path])}]"
puts [format "cell_area_um2 = %.1f" [metric $metrics finish__design__instance__area__stdcell $metrics_path]]
puts [format "die_area_um2 = %.1f" [metric $metrics finish__design__die__area $metrics_path]]
