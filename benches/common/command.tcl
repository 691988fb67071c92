# Procedures shared by the command benches

namespace eval command {}

proc command::fail {bench message} {
    puts stderr "$bench: $message"
    exit 1
}

proc command::require {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            command::fail $bench "$name is not set"
        }
    }
}

# The folder named by the script's argument, or else the run folder that signoff gives
proc command::work_folder {bench arguments} {
    global env
    if {[llength $arguments] > 0} {
        set work [file normalize [lindex $arguments 0]]
    } else {
        command::require $bench SIGNOFF_DIR
        set work [file normalize $env(SIGNOFF_DIR)]
    }
    file mkdir $work
    return $work
}

# Runs a program with its output in LOG; fails on a non-zero exit or a missing program
proc command::run {bench log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        command::fail $bench "[lindex $args 0] failed: $message (see [file normalize $log])"
    }
}
