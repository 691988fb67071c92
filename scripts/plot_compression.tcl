# Compression plot of the model for the datasheet: tclsh scripts/plot_compression.tcl [--table] RECORD PNG
# RECORD is compression_levels.dat from a model_linearity run (input_dbm gain_i_db gain_q_db).
# Each path's gain is drawn against input level relative to its value at the lowest level, with
# its 1 dB compression point, which is also printed.

source [file join [file dirname [info script]] plot.tcl]

lassign [plot::arguments "plot_compression.tcl \[--table\] RECORD PNG"] table_only record output
set record [waveform::locate $record]
if {![file readable $record]} {
    waveform::fail "no compression record at $record"
}
set channel [open $record]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "input_dbm gain_i_db gain_q_db" || [llength $lines] < 4} {
    waveform::fail "$record is not a compression record"
}

# rows relative to the lowest level, which must come first
set rows {}
foreach line [lrange $lines 1 end] {
    if {[llength $line] != 3} {
        waveform::fail "unreadable line '$line' in $record"
    }
    foreach value $line {
        if {![string is double -strict $value]} {
            waveform::fail "unreadable line '$line' in $record"
        }
    }
    if {[llength $rows] == 0} {
        lassign $line lowest reference_i reference_q
    } elseif {[lindex $line 0] <= [lindex $rows end 0]} {
        waveform::fail "levels in $record do not rise at '$line'"
    }
    lassign $line level gain_i gain_q
    lappend rows [list $level [expr {$gain_i - $reference_i}] [expr {$gain_q - $reference_q}]]
}

# 1 dB point of each path, interpolated between levels
set points {}
foreach column {1 2} path {i q} {
    set previous {}
    set point {}
    foreach row $rows {
        set change [lindex $row $column]
        if {$change <= -1.0 && $previous ne ""} {
            lassign $previous last_level last_change
            set point [expr {$last_level + ([lindex $row 0] - $last_level) * (-1.0 - $last_change) \
                / ($change - $last_change)}]
            break
        }
        set previous [list [lindex $row 0] $change]
    }
    if {$point eq ""} {
        waveform::fail "path [string toupper $path] never compresses by 1 dB in $record"
    }
    puts [format "p1db_dbm_%s = %.2f" $path $point]
    lappend points $point
}

set table [plot::table $table_only $output {input_dbm change_i_db change_q_db} $rows]
lassign $points point_i point_q
plot::finish [join [list \
    [plot::terminal $output 480 360] \
    "set xlabel 'input (dBm available)'" \
    "set ylabel 'gain change (dB)'" \
    "set key bottom left" \
    "set yrange \[-4:1\]" \
    [format "set title 'model compression, 1 dB point I %.1f dBm, Q %.1f dBm'" $point_i $point_q] \
    "plot '$table' using 1:2 with linespoints pt 7 lc rgb '#1f77b4' title 'I', '$table' using 1:3 with linespoints pt 5 lc rgb '#d62728' title 'Q', -1 with lines dt 2 lc rgb '#555555' title '-1 dB'"] \n] \
    $output $table
