# S11 plot from the input_match record: tclsh plot_s11.tcl [--table] RECORD PNG

source [file join [file dirname [info script]] plot.tcl]

set band_low 2.4e9
set band_high 2.4835e9
set limit_db -9

lassign [plot::arguments "plot_s11.tcl \[--table\] RECORD PNG"] table_only record_path output
set record [waveform::read $record_path {frequency s11_plot}]
set frequencies [dict get $record frequency]
set s11 [dict get $record s11_plot]

# The plot must show the whole band with points on both sides of it
if {[lindex $frequencies 0] >= $band_low || [lindex $frequencies end] <= $band_high} {
    waveform::fail "$record_path spans [lindex $frequencies 0] to [lindex $frequencies end] Hz, not past the band of $band_low to $band_high Hz"
}

set rows {}
foreach frequency $frequencies value $s11 {
    lappend rows [list [expr {$frequency / 1e9}] $value]
}

set table [plot::table $table_only $output {frequency_ghz s11_db} $rows]
set low_ghz [expr {$band_low / 1e9}]
set high_ghz [expr {$band_high / 1e9}]
plot::finish [join [list \
    [plot::terminal $output 640 360] \
    "set xlabel 'frequency (GHz)'" \
    "set ylabel 'S11 (dB)'" \
    "set xrange \[[lindex $rows 0 0]:[lindex $rows end 0]\]" \
    "set yrange \[*:0\]" \
    [plot::band_shading $low_ghz $high_ghz] \
    "set label 1 'band' at [expr {0.5 * ($low_ghz + $high_ghz)}], -2 center" \
    "plot '$table' using 1:2 with lines lw 2 lc rgb '#1f4e9c' title 'S11', \\" \
    "     $limit_db with lines dt 2 lc rgb '#c03020' title 'limit'"] \n] $output $table
