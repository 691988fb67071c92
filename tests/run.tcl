# Tests of the measurement scripts: tclsh tests/run.tcl [BUILD_FOLDER]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here records.tcl]

set build [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests]}]
file mkdir $build

set passed 0
set failed 0
set misses {}
set known_misses {}
if {[file exists [file join $here known_misses]]} {
    set channel [open [file join $here known_misses]]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([\w.-]+)} $line -> name]} {
            lappend known_misses $name
        }
    }
    close $channel
}

proc report {name ok detail} {
    global passed failed misses known_misses
    if {$ok} {
        incr passed
        puts "PASS $name"
    } elseif {$name in $known_misses} {
        lappend misses $name
        puts "MISS $name (listed): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Runs a script; returns {status output}
proc run_script {script arguments} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc figures {output} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Compares expected figures within a tolerance each: {name value ?tolerance?}
proc check_figures {name output expected tolerances} {
    set found [figures $output]
    foreach {figure value} $expected {
        if {![dict exists $found $figure]} {
            report $name 0 "no figure $figure in: $output"
            return
        }
        set tolerance [dict get $tolerances $figure]
        set got [dict get $found $figure]
        if {abs($got - $value) > $tolerance} {
            report $name 0 "$figure = $got, expected $value within $tolerance"
            return
        }
    }
    report $name 1 ""
}

proc check_error {name result pattern} {
    lassign $result status output
    if {$status == 0} {
        report $name 0 "passed where it must fail: $output"
    } elseif {[string first $pattern $output] < 0} {
        report $name 0 "failed without '$pattern': $output"
    } else {
        report $name 1 ""
    }
}

# A case either names the error it must fail with or the figures it must give
proc judge {name case result tolerances} {
    if {[dict exists $case error]} {
        check_error $name $result [dict get $case error]
    } elseif {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] [dict get $case expect] $tolerances
    }
}

proc read_case {path} {
    set channel [open $path]
    set case [string map {"\n" " "} [read $channel]]
    close $channel
    return $case
}

# Conversion gain extraction
set gain_tolerances {gain_db 0.1 offset_mv 0.1 signal_0_mv 0.5 signal_90_mv 0.5}
foreach path [lsort [glob [file join $here cases gain_*.case]]] {
    set name [file rootname [file tail $path]]
    set case [read_case $path]
    set records {}
    foreach phase [dict get $case phases] suffix {a b} {
        set record [file join $build $name.$suffix.dat]
        records::conversion $record $case $phase
        lappend records $record
    }
    set result [run_script gain_extract.tcl [list {*}$records [dict get $case frequency] \
        [dict get $case flip] [dict get $case window]]]
    judge $name $case $result $gain_tolerances
}

set good [file join $build gain_known.a.dat]
check_error gain_garbled_record \
    [run_script gain_extract.tcl [list [file join $here cases garbled_record.dat] $good 2.43e9 30e-9 10e-9]] \
    "is not a number"
check_error gain_missing_record \
    [run_script gain_extract.tcl [list [file join $build absent.dat] $good 2.43e9 30e-9 10e-9]] \
    "no waveform record"
check_error gain_bad_arguments [run_script gain_extract.tcl [list $good $good]] "usage"

foreach test [lsort [glob -nocomplain [file join $here test_*.tcl]]] {
    source $test
}

if {[llength $misses] > 0} {
    puts "listed misses: [llength $misses] ([join $misses {, }])"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
