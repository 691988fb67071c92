# Deck composition and ngspice runs for the command benches

source [file join [file dirname [info script]] command.tcl]
command::require $bench {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set root [pwd]
set dir $env(SIGNOFF_DIR)

# Writes DECK: the body's title line, the header, the netlist, any extra lines, then the body with
# its includes made absolute. ngspice lowercases a d_cosim's sim_args, so a root with capitals in
# it would name no file there: a '$ROOT/PATH' in sim_args is copied into the run folder and named
# by its file name in lower case, and a missing file fails the bench. The body's own include of the
# core is dropped, since the netlist carries the core that the run simulates. An extra line
# '.param NAME=VALUE' takes the place of the body's own '.param NAME=...' line, since ngspice
# keeps the last value given.
proc compose {body deck extra} {
    global root env
    set in [open [file join $root $body]]
    set lines [split [read $in] \n]
    close $in
    set single {^\.param\s+(\w+)\s*=\s*\S+\s*$}
    set defaults {}
    foreach line $lines {
        if {[regexp $single $line -> name]} { lappend defaults $name }
    }
    set replaced [dict create]
    set leading {}
    foreach line $extra {
        if {[regexp $single $line -> name] && $name in $defaults} {
            dict set replaced $name $line
        } else {
            lappend leading $line
        }
    }
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach line $leading { puts $out $line }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+spice/core\.spice\s*$} $line]} {
            continue
        }
        if {[regexp $single $line -> name] && [dict exists $replaced $name]} {
            set line [dict get $replaced $name]
        }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        if {[regexp {^(.*sim_args=\[")\$ROOT/([^"]+)("\].*)$} $line -> before path after]} {
            set local [string tolower [file tail $path]]
            if {[catch {file copy -force [file join $root $path] $local} message]} {
                command::fail $::bench "the logic for d_cosim could not be copied: $message"
            }
            set line "$before./$local$after"
        }
        puts $out $line
    }
    close $out
}

# Runs ngspice on DECK in the run folder; fails on a non-zero exit or an error line in its log
proc simulate {deck log} {
    global bench
    set status [catch {exec ngspice -b $deck >& $log} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$status} {
        command::fail $bench "ngspice failed on $deck: $message (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {simulation(\(s\))? aborted|[Tt]imestep too small} $line]} {
            command::fail $bench "$deck: $line (see $log)"
        }
    }
    return $text
}

# Value printed as "NAME = number" in a run's log; a missing or non-numeric value fails the bench
proc printed {text name log} {
    global bench
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        command::fail $bench "$log prints no $name"
    }
    return $value
}

# Comparator alone at COMMON_MODE (a number or a brace expression): the search's figures by name
proc comparator_thresholds {common_mode} {
    compose benches/common/comparator_thresholds.sp thresholds.sp [list ".param common_mode=$common_mode"]
    set text [simulate thresholds.sp thresholds.log]
    set figures [dict create]
    foreach name {trials span_mv threshold_plain_mv threshold_swapped_mv nonreversing_mv resolution_mv} {
        dict set figures $name [printed $text $name thresholds.log]
    }
    return $figures
}
