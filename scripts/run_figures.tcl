# Figures that a signoff run folder's logs printed as "name = number"

namespace eval figures {}

proc figures::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# every figure of run.log, post.log and command.log; a later log's value wins
proc figures::printed {folder} {
    set values [dict create]
    set logs {}
    foreach name {run.log post.log command.log} {
        if {[file exists [file join $folder $name]]} {
            lappend logs [file join $folder $name]
        }
    }
    if {[llength $logs] == 0} {
        fail "no log in $folder"
    }
    foreach log $logs {
        set channel [open $log]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
        close $channel
    }
    return $values
}

# The named figures of a folder, in order; fails on the first one that it did not print
proc figures::needed {folder names} {
    set values [printed $folder]
    set found {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$folder printed no $name"
        }
        lappend found [dict get $values $name]
    }
    return $found
}

# Last capture of a one-group pattern in a run's composed deck (run.sp), such as the value of
# .temp. signoff's own .param lines come after the deck's defaults, so the last one is in force.
proc figures::deck_value {folder pattern} {
    set path [file join $folder run.sp]
    if {![file exists $path]} {
        fail "no deck $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line -nocase $pattern $text]
    if {[llength $matches] == 0} {
        fail "$path holds no match of '$pattern'"
    }
    return [lindex $matches end]
}
