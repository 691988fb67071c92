# Seconds of each simulation run of a signoff run, from the file times of its run folders:
# tclsh scripts/run_times.tcl build/signoff/NAME/spec
# A run lasts from its oldest file to its newest, links not followed, since a link to a build
# product carries the build's time. Prints a Markdown table a bench, the largest total first.

if {$argc != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: run_times.tcl SPEC_FOLDER"
    exit 1
}

set benches {}
foreach bench [glob -nocomplain -type d -directory [lindex $argv 0] *] {
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set times {}
        foreach path [glob -nocomplain -type f -directory $run *] {
            file lstat $path status
            lappend times $status(mtime)
        }
        if {[llength $times] < 2} {
            puts stderr "$run: fewer than two files, no duration"
            exit 1
        }
        set seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        dict lappend benches [file tail $bench] $seconds
    }
}
if {[dict size $benches] == 0} {
    puts stderr "no run folders under [lindex $argv 0]"
    exit 1
}

set rows {}
set total 0
dict for {bench list} $benches {
    set sum [tcl::mathop::+ {*}$list]
    set total [expr {$total + $sum}]
    lappend rows [list $bench [llength $list] [tcl::mathfunc::max {*}$list] $sum]
}
puts "| bench | runs | longest run, s | CPU-min |"
puts "|---|---:|---:|---:|"
foreach row [lsort -decreasing -real -index 3 $rows] {
    lassign $row bench runs longest sum
    puts [format "| %s | %d | %d | %.1f |" $bench $runs $longest [expr {$sum / 60.0}]]
}
puts [format "| total | | | %.1f |" [expr {$total / 60.0}]]
