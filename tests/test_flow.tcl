# Flow report extraction

set flow_tolerances {route_violations 0 setup_slack_ns 0.0005 hold_slack_ns 0.0005 cells 0
    cell_area_um2 0.05 die_area_um2 0.05}
set flow_known [file join $here cases flow_known]

# A copy of the known reports with files rewritten: {file {old new ...}}, where an empty old
# appends new, or {file ""} to drop the file
proc flow_variant {name changes} {
    global build flow_known
    set folder [file join $build $name]
    file delete -force $folder
    file copy $flow_known $folder
    foreach {file map} $changes {
        set path [file join $folder $file]
        if {$map eq ""} {
            file delete $path
            continue
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set pairs {}
        set appended ""
        foreach {old new} $map {
            if {$old eq ""} {
                append appended $new
            } else {
                lappend pairs $old $new
            }
        }
        set changed "[string map $pairs $text]$appended"
        if {$changed eq $text} {
            error "flow_variant $name: $file unchanged"
        }
        set channel [open $path w]
        puts -nonewline $channel $changed
        close $channel
    }
    return $folder
}

proc run_flow_extract {folder} {
    return [run_script flow_extract.tcl [list $folder $folder $folder]]
}

proc check_flow {name folder expected} {
    global flow_tolerances
    set result [run_flow_extract $folder]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] $expected $flow_tolerances
    }
}

check_flow flow_known $flow_known {route_violations 0 setup_slack_ns 0.3895 hold_slack_ns 0.09
    cells 250 cell_area_um2 1873.05 die_area_um2 5055.92}

# the worse hold path wins in either place (the known reports have it second, at the fast corner)
set slow_path "                                 12.96   slack (MET)"
set fast_path "                                  0.09   slack (MET)"
set violated "                                 -0.21   slack (VIOLATED)"
check_flow flow_hold_worse_first [flow_variant flow_hold_worse_first \
    [list 6_finish.rpt [list $slow_path $fast_path $fast_path $slow_path]]] {hold_slack_ns 0.09}
check_flow flow_hold_negative_first [flow_variant flow_hold_negative_first \
    [list 6_finish.rpt [list $slow_path $violated]]] {hold_slack_ns -0.21}
check_flow flow_hold_negative_second [flow_variant flow_hold_negative_second \
    [list 6_finish.rpt [list $slow_path $fast_path $fast_path $violated]]] {hold_slack_ns -0.21}

# the flow's metric and its report: the worse of the two, in either place
check_flow flow_hold_metric_worse [flow_variant flow_hold_metric_worse \
    [list 6_report.json [list 0.0906946 -0.3]]] {hold_slack_ns -0.3 setup_slack_ns 0.3895}
check_flow flow_setup_metric_worse [flow_variant flow_setup_metric_worse \
    [list 6_report.json [list 0.389521 -1.2]]] {setup_slack_ns -1.2 hold_slack_ns 0.09}
check_flow flow_setup_report_worse [flow_variant flow_setup_report_worse \
    [list 6_finish.rpt [list "worst slack max 0.39" "worst slack max -0.75"]]] {setup_slack_ns -0.75}
check_flow flow_setup_path_worse [flow_variant flow_setup_path_worse \
    [list 6_finish.rpt [list "                                  4.95   slack (MET)" \
        "                                 -2.50   slack (VIOLATED)"]]] {setup_slack_ns -2.5}

# routing violations from the router's count or its own report, the larger of the two
set listed "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1\n"
check_flow flow_route_listed [flow_variant flow_route_listed \
    [list 5_route_drc.rpt [list "" "$listed$listed"]]] {route_violations 2}
check_flow flow_route_counted [flow_variant flow_route_counted \
    [list 5_2_route.log [list "Number of violations = 0." "Number of violations = 5."]]] {route_violations 5}

# missing or garbled reports
check_error flow_missing_finish_report [run_flow_extract [flow_variant flow_missing_finish_report \
    {6_finish.rpt ""}]] "no report"
check_error flow_missing_drc_report [run_flow_extract [flow_variant flow_missing_drc_report \
    {5_route_drc.rpt ""}]] "no report"
check_error flow_missing_hold_section [run_flow_extract [flow_variant flow_missing_hold_section \
    {6_finish.rpt {"finish report_checks -path_delay min" "finish report_checks -path_delay minimum"}}]] \
    "no section 'report_checks -path_delay min'"
check_error flow_garbled_slack [run_flow_extract [flow_variant flow_garbled_slack \
    {6_finish.rpt {"worst slack max 0.39" "worst slack max n/a"}}]] "is not a number"
check_error flow_one_corner [run_flow_extract [flow_variant flow_one_corner \
    {6_finish.rpt {"Corner: fast" "Corner: slow"}}]] "not timed at the fast corner"
check_error flow_route_unfinished [run_flow_extract [flow_variant flow_route_unfinished \
    {5_2_route.log {"Complete detail routing" "detail routing stopped"}}]] "did not complete"
check_error flow_garbled_metrics [run_flow_extract [flow_variant flow_garbled_metrics \
    {6_report.json {"\"finish__timing__hold__ws\": 0.0906946," "\"finish__timing__hold__ws\": "}}]] "is not JSON"
check_error flow_no_derate [run_flow_extract [flow_variant flow_no_derate \
    {6_final.sdc {"set_timing_derate -late 1.0500" ""}}]] "no late derate"
check_error flow_bad_arguments [run_script flow_extract.tcl [list $flow_known]] "usage"
