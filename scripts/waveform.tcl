# Waveform records written by ngspice's wrdata (one time column, vector names on the first line)

namespace eval waveform {}

proc waveform::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# A relative path names a file of the current simulation run where signoff sets SIGNOFF_DIR
proc waveform::locate {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

# Column names of a record's first line, in lower case
proc waveform::columns {path} {
    set path [locate $path]
    if {![file readable $path]} {
        fail "no waveform record at $path"
    }
    set channel [open $path]
    gets $channel header
    close $channel
    return [string tolower $header]
}

# Returns a dict from column name to a list of values; every named column must be present.
proc waveform::read {path required} {
    set path [locate $path]
    if {![file readable $path]} {
        fail "no waveform record at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        fail "$path holds [llength $lines] lines, too few for a record"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set names {}
    foreach name $header {
        lappend names [string tolower $name]
    }
    foreach name $required {
        if {[lsearch -exact $names $name] < 0} {
            fail "$path has no column $name (it has: $names)"
        }
    }

    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path line $number has [llength $fields] fields, not $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $fields $index]
            if {![string is double -strict $value]} {
                fail "$path line $number: '$value' is not a number"
            }
            lset columns $index end+1 $value
        }
    }

    set record [dict create]
    foreach name $names column $columns {
        dict set record $name $column
    }
    set times [dict get $record [lindex $names 0]]
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            fail "$path: time runs backwards at $time"
        }
        set previous $time
    }
    dict set record time $times
    return $record
}

# Linear interpolation of a column at one time
proc waveform::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "time $time lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time average over [start, stop] by the trapezoid rule, for uneven time steps
proc waveform::mean {times values start stop} {
    if {$stop <= $start} {
        fail "empty window $start to $stop"
    }
    set sum 0.0
    set previous_time $start
    set previous_value [at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [at $times $values $stop]
    set sum [expr {$sum + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
    return [expr {$sum / ($stop - $start)}]
}

# Complex amplitude {real imaginary} of the component at one frequency, over [start, stop]
proc waveform::phasor {times values frequency start stop} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set in_phase {}
    set quadrature {}
    foreach time $times value $values {
        lappend in_phase [expr {$value * cos($omega * $time)}]
        lappend quadrature [expr {-$value * sin($omega * $time)}]
    }
    set real [expr {2.0 * [mean $times $in_phase $start $stop]}]
    set imaginary [expr {2.0 * [mean $times $quadrature $start $stop]}]
    return [list $real $imaginary]
}

# Times at which a column crosses a level, in one direction (rise or fall)
proc waveform::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}
