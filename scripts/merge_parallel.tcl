# Simulation netlist of a drawn cell from Magic's extraction: the fingers of each transistor, which
# the extraction lists one by one on the same four nets, become one instance with the kit's
# multiplier (mult=n m=n, the form of the kit's xschem symbols), and transistors whose four
# terminals are one net are dropped. Wire capacitances, resistors and capacitors pass unchanged.
#
#   tclsh scripts/merge_parallel.tcl EXTRACTED.spice OUT.spice
#
# Fingers on the same drain, gate, source and bulk nets are parallel in a netlist without wire
# resistance, so the merge is the same circuit: junction areas and perimeters are summed and given
# per finger, drain and source taken in one orientation. The kit's mismatch scales with
# 1/sqrt(l*w*mult), so one draw for the merged instance has the spread of the fingers' mean.
# A shorted transistor carries no current and no charge. A shorted dummy's source junction, which
# Magic writes as its net's total, is cut back to the dummy's own share first (see below). Any line
# that is not understood fails.

proc fail {message} {
    puts stderr "merge_parallel: $message"
    exit 1
}

# SPICE number with an optional scale suffix
proc number {text} {
    if {[string is double -strict $text]} { return $text }
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])$} $text -> mantissa suffix]} {
        fail "unreadable number '$text'"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/merge_parallel.tcl EXTRACTED.spice OUT.spice"
}
lassign $argv input output
if {[catch {open $input} in]} {
    fail "cannot read $input"
}
set text [read $in]
close $in

# continuation lines joined to their element
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line]} {
        if {![llength $lines]} { fail "$input starts with a continuation line" }
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# transistors read first, so that junction totals can be taken over each net
set records {}
set items {}
set transistors 0
set dropped 0
set subcircuits 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {[string match x* $first] && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        lassign $words name drain gate source bulk model
        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                fail "unreadable parameter '$word' of $name"
            }
            set key [string tolower $key]
            if {$key ni {ad pd as ps w l}} {
                fail "$name has parameter $key, which the merge does not know"
            }
            dict set values $key [number $value]
        }
        foreach key {ad pd as ps w l} {
            if {![dict exists $values $key]} { fail "$name has no $key" }
        }
        incr transistors
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        lappend records [dict create line $line name $name drain $drain gate $gate source $source \
            bulk $bulk model $model values $values edited 0]
        lappend items [list transistor [expr {[llength $records] - 1}]]
        continue
    }
    if {[string match .subckt* [string tolower $line]]} { incr subcircuits }
    lappend items [list line $line]
}

# Junction totals of each net and diffusion type
proc junction_totals {records} {
    set totals [dict create]
    foreach record $records {
        set values [dict get $record values]
        foreach {net area perimeter} [list [dict get $record drain] ad pd [dict get $record source] as ps] {
            set key [list $net [dict get $record model]]
            if {![dict exists $totals $key]} { dict set totals $key {0 0} }
            lassign [dict get $totals $key] a p
            dict set totals $key [list [expr {$a + [dict get $values $area]}] [expr {$p + [dict get $values $perimeter]}]]
        }
    }
    return $totals
}

# Magic gives a transistor whose drain and source are one net (a shorted dummy) that net's whole
# diffusion on its source, while every other transistor on the net keeps its own share. That
# source keeps only what the others leave of the total, so that each net's sum is its drawn
# diffusion once.
set totals [junction_totals $records]
set corrected {}
set corrected_nets {}
foreach index [lsearch -all -exact [lmap record $records {expr {[dict get $record drain] eq [dict get $record source]}}] 1] {
    set record [lindex $records $index]
    set values [dict get $record values]
    if {[dict get $values as] == 0} continue
    set net_key [list [dict get $record source] [dict get $record model]]
    if {$net_key in $corrected_nets} { fail "two dummies on [dict get $record source] carry junction totals" }
    lappend corrected_nets $net_key
    lassign [dict get $totals $net_key] area perimeter
    set own_area [expr {2 * [dict get $values as] - $area}]
    set own_perimeter [expr {2 * [dict get $values ps] - $perimeter}]
    if {$own_area < -1e-6 || $own_perimeter < -1e-6} {
        fail "[dict get $record name] on [dict get $record source]: its source junction is not the net's total"
    }
    dict set values as [expr {max(0.0, $own_area)}]
    dict set values ps [expr {max(0.0, $own_perimeter)}]
    dict set record values $values
    dict set record edited 1
    lset records $index $record
    lappend corrected "[dict get $record name] on [dict get $record source]"
}

set groups [dict create]
set order {}
foreach item $items {
    lassign $item kind value
    if {$kind eq "line"} {
        lappend order $item
        continue
    }
    set record [lindex $records $value]
    dict with record {}
    set key [list $model [dict get $values w] [dict get $values l] $gate $bulk {*}[lsort [list $drain $source]]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create line $line name $name drain $drain gate $gate \
            source $source bulk $bulk model $model count 0 ad 0 pd 0 as 0 ps 0 edited 0]
        lappend order [list group $key]
    }
    set group [dict get $groups $key]
    # a finger drawn the other way round brings its drain's junction to the group's source
    if {$drain eq [dict get $group drain]} {
        set from {ad pd as ps}
    } else {
        set from {as ps ad pd}
    }
    foreach to {ad pd as ps} key_from $from {
        dict set group $to [expr {[dict get $group $to] + [dict get $values $key_from]}]
    }
    dict incr group count
    if {$edited} { dict set group edited 1 }
    dict set groups $key $group
}
set items $order

if {$subcircuits != 1} {
    fail "$input holds $subcircuits subcircuits, not one"
}
if {$transistors == 0} {
    fail "$input holds no transistor"
}

set out [open $output w]
puts $out "* Generated by scripts/merge_parallel.tcl from $input: [dict size $groups] instances\
    from [expr {$transistors - $dropped}] transistors, $dropped shorted transistors dropped,\
    [llength $corrected] net totals taken off a dummy's source[expr {[llength $corrected] ? " ([join $corrected {, }])" : ""}]"
foreach item $items {
    lassign $item kind value
    if {$kind eq "line"} {
        puts $out $value
        continue
    }
    set group [dict get $groups $value]
    set count [dict get $group count]
    if {$count == 1 && ![dict get $group edited]} {
        puts $out [dict get $group line]
        continue
    }
    lassign $value model w l
    set per {}
    foreach key {ad pd as ps} {
        lappend per [format "%s=%.6g" $key [expr {double([dict get $group $key]) / $count}]]
    }
    set multiplier [expr {$count > 1 ? [format " mult=%d m=%d" $count $count] : ""}]
    puts $out [format "%s %s %s %s %s %s %s w=%.6g l=%.6g%s" [dict get $group name] \
        [dict get $group drain] [dict get $group gate] [dict get $group source] [dict get $group bulk] \
        $model [join $per] $w $l $multiplier]
}
close $out
