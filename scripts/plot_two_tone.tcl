# Two-tone plot of the model: tclsh scripts/plot_two_tone.tcl [RUN_FOLDER] [PNG]
# Reads two_tone_levels.dat, which the model_linearity bench leaves in its run folder, and draws
# the fundamental and third-order output against input level with their 1:1 and 3:1 lines.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff orrery.sim.model_linearity spec model_linearity tt]}]
set png [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc two_tone.png]}]
set record [file join $folder two_tone_levels.dat]

if {![file readable $record]} {
    puts stderr "plot_two_tone: no $record"
    exit 1
}
set channel [open $record]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "input_dbm fundamental_dbv third_order_dbv" || [llength $lines] < 3} {
    puts stderr "plot_two_tone: $record is not a level record"
    exit 1
}
set points {}
foreach line [lrange $lines 1 end] {
    if {[llength $line] != 3} {
        puts stderr "plot_two_tone: unreadable line '$line' in $record"
        exit 1
    }
    foreach value $line {
        if {![string is double -strict $value]} {
            puts stderr "plot_two_tone: unreadable line '$line' in $record"
            exit 1
        }
    }
    lappend points $line
}

# Lines through the lowest level's points, with slopes of one and three
lassign [lindex $points 0] input fundamental third
set gain [expr {$fundamental - $input}]
set offset [expr {$third - 3 * $input}]
set intercept [expr {($gain - $offset) / 2.0}]

# gnuplot-nox is Debian's plotting package without a display
if {[auto_execok gnuplot] eq ""} {
    exec apt-get install -y gnuplot-nox >@ stdout 2>@ stderr
}

set temporary [file tempfile data_path]
foreach point $points { puts $temporary [join $point " "] }
close $temporary

set script [join [list \
    "set terminal pngcairo size 480,360 font ',9'" \
    "set output '$png'" \
    "set xlabel 'input, each tone (dBm available)'" \
    "set ylabel 'baseband output (dBV)'" \
    "set key left top" \
    "set grid" \
    "set xrange \[-50:[expr {$intercept + 5}]\]" \
    "set title sprintf('model two-tone test, IIP3 %.1f dBm', $intercept)" \
    "plot $gain + x title 'fundamental, 1:1' lc rgb '#1f77b4', $offset + 3*x title 'third order, 3:1' lc rgb '#d62728', '$data_path' using 1:2 with points pt 7 lc rgb '#1f77b4' notitle, '$data_path' using 1:3 with points pt 5 lc rgb '#d62728' notitle"] \n]
set status [catch {exec gnuplot << $script} message]
file delete $data_path
if {$status || ![file exists $png]} {
    puts stderr "plot_two_tone: gnuplot failed: $message"
    exit 1
}
puts "wrote $png, IIP3 [format %.2f $intercept] dBm from the lowest level"
