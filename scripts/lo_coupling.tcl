# LO lines' extracted capacitance in the core pair: tclsh lo_coupling.tcl core_pair_c.spice

set lines {LOIP LOIN LOQP LOQN}
set named {xi/BBP xi/BBN xq/BBP xq/BBN}
set columns [concat VSUBS $lines $named]

# capacitors only; a continuation line never carries one of them
set file [open [lindex $argv 0]]
set found 0
while {[gets $file line] >= 0} {
    if {![regexp {^C\S* (\S+) (\S+) ([0-9.eE+-]+)f\s*$} $line - a b value]} continue
    foreach {net other} [list $a $b $b $a] {
        if {$net ni $lines} continue
        incr found
        set key [expr {$other in $columns ? $other : "rest"}]
        if {$key eq "rest"} { set parts($net,$other) [expr {[info exists parts($net,$other)] ? $parts($net,$other) + $value : $value}] }
        set sums($net,$key) [expr {[info exists sums($net,$key)] ? $sums($net,$key) + $value : $value}]
    }
}
close $file
if {!$found} { error "no capacitance on an LO line in [lindex $argv 0]" }

set heading [list net ground {*}$lines {*}$named rest total]
puts [join [lmap name $heading {format %9s $name}] ""]
foreach net $lines {
    set total 0.0
    set row [list $net]
    foreach key [concat VSUBS $lines $named rest] {
        set value [expr {[info exists sums($net,$key)] ? $sums($net,$key) : 0.0}]
        set total [expr {$total + $value}]
        if {$key eq $net} { lappend row - } else { lappend row [format %.3f $value] }
    }
    lappend row [format %.3f $total]
    set totals($net) $total
    puts [join [lmap value $row {format %9s $value}] ""]
}
foreach {i q} {LOIP LOQP LOIN LOQN} {
    puts [format "%s less %s: %.3f fF" $i $q [expr {$totals($i) - $totals($q)}]]
}

# largest parts of the rest, by net
foreach net $lines {
    set list {}
    foreach key [array names parts $net,*] { lappend list [list [lindex [split $key ,] 1] $parts($key)] }
    set largest [lrange [lsort -real -decreasing -index 1 $list] 0 3]
    puts "$net rest: [join [lmap part $largest {format "%s %.2f" {*}$part}] {, }]"
}
