# Plot helpers for the datasheet: tables for gnuplot and the gnuplot run itself

source [file join [file dirname [info script]] waveform.tcl]

namespace eval plot {}

# Reads the arguments [--table] RECORD OUTPUT. With --table only the plot's table is written, to
# OUTPUT, and gnuplot is not needed.
proc plot::arguments {usage} {
    set arguments $::argv
    set table_only 0
    if {[lindex $arguments 0] eq "--table"} {
        set table_only 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 2} {
        waveform::fail "usage: $usage"
    }
    lassign $arguments record output
    return [list $table_only $record $output]
}

proc plot::write_table {path names rows} {
    set channel [open $path w]
    puts $channel "# [join $names { }]"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# With --table the table goes to OUTPUT and the script ends. Otherwise it goes to a scratch file
# for gnuplot alone, whose path is returned.
proc plot::table {table_only output names rows} {
    if {$table_only} {
        write_table $output $names $rows
        exit 0
    }
    set channel [file tempfile path plot.dat]
    close $channel
    write_table $path $names $rows
    return $path
}

# Debian's gnuplot-nox is installed on first use, since the machines come without a plotting program
proc plot::require_gnuplot {} {
    if {[auto_execok gnuplot] ne ""} {
        return
    }
    puts stderr "gnuplot is missing: installing Debian's gnuplot-nox"
    if {[catch {exec apt-get install -y -q gnuplot-nox >@stderr 2>@stderr}]} {
        if {[catch {
            exec apt-get update -q >@stderr 2>@stderr
            exec apt-get install -y -q gnuplot-nox >@stderr 2>@stderr
        } message]} {
            waveform::fail "gnuplot-nox did not install: $message"
        }
    }
    # auto_execok keeps its earlier answer until reset
    auto_reset
    if {[auto_execok gnuplot] eq ""} {
        waveform::fail "gnuplot is still missing after installing gnuplot-nox"
    }
}

# Runs a gnuplot script that writes PNG; fails on any gnuplot message or a missing picture
proc plot::render {commands png} {
    require_gnuplot
    file delete -force $png
    if {[catch {exec gnuplot << $commands} message]} {
        waveform::fail "gnuplot failed on $png: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        waveform::fail "gnuplot wrote no picture to $png"
    }
    puts "$png: [expr {[file size $png] / 1024}] kB"
}

# Renders and removes the scratch table
proc plot::finish {commands png table} {
    render $commands $png
    file delete $table
}

# Head of every plot: a small PNG with the same font and line widths
proc plot::terminal {png width height} {
    return [join [list \
        "set terminal pngcairo size $width,$height font 'DejaVu Sans,9' linewidth 1.2" \
        "set output '$png'" \
        "set grid lc rgb '#d8d8d8'" \
        "set key top right opaque box lc rgb '#ffffff'"] \n]
}

# A band shaded behind the curves, on an x axis in GHz
proc plot::band_shading {low_ghz high_ghz} {
    return "set object 1 rect from $low_ghz, graph 0 to $high_ghz, graph 1 fc rgb '#e8eef8' fs solid noborder behind"
}
