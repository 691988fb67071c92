# Area estimate of undrawn cells: tclsh area_estimate.tcl REFERENCE AREA_UM2 CELLS NETLIST...

source [file join [file dirname [info script]] waveform.tcl]

if {$argc < 4} {
    waveform::fail "usage: area_estimate.tcl REFERENCE AREA_UM2 CELLS NETLIST..."
}
lassign $argv reference drawn_area cells
set netlists [lrange $argv 3 end]
if {![string is double -strict $drawn_area] || $drawn_area <= 0} {
    waveform::fail "'$drawn_area' is not an area in um2"
}

# Subcircuits: name -> list of instance lines, continuation lines joined
set subcircuits [dict create]
foreach path $netlists {
    if {![file readable $path]} {
        waveform::fail "no netlist at $path"
    }
    set channel [open $path]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set current ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set subcircuits $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^x} $line]} {
            dict lappend subcircuits $current $line
        }
    }
}

proc parameter {line name} {
    if {![regexp -nocase "\\s${name}=(\\S+)" $line -> value] || ![string is double -strict $value]} {
        waveform::fail "no number for $name in: $line"
    }
    return $value
}

proc optional {line name} {
    if {[regexp -nocase "\\s${name}=(\\S+)" $line -> value]} {
        return [parameter $line $name]
    }
    return 1
}

# Footprint of one kit device in um2: MIM plates with their spacing, resistor bodies with their
# contact heads, transistor fingers at the contacted poly pitch with the diffusion ends
proc footprint {line} {
    set fields [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -regexp $fields {^sky130_fd_pr__}]
    set copies [expr {[optional $line m] * [optional $line mult]}]
    switch -glob -- $model {
        *cap_mim_m3_1 {
            set area [expr {([parameter $line W] + 1.0) * ([parameter $line L] + 1.0) * [optional $line MF]}]
        }
        *res_high_po* {
            set area [expr {([parameter $line W] + 0.8) * ([parameter $line L] + 4.0)}]
        }
        *nfet_01v8 - *pfet_01v8 {
            set fingers [optional $line nf]
            set area [expr {([parameter $line W] / $fingers + 0.5) * ($fingers * ([parameter $line L] + 0.55) + 0.55)}]
        }
        default {
            waveform::fail "no footprint rule for device '$model' in: $line"
        }
    }
    return [expr {$area * $copies}]
}

proc cell_footprint {cell {depth 0}} {
    global subcircuits
    if {$depth > 20} {
        waveform::fail "the hierarchy below $cell is more than 20 levels deep"
    }
    set cell [string tolower $cell]
    if {![dict exists $subcircuits $cell]} {
        waveform::fail "no subcircuit $cell in the netlists"
    }
    set total 0.0
    foreach line [dict get $subcircuits $cell] {
        if {[regexp {sky130_fd_pr__} $line]} {
            set total [expr {$total + [footprint $line]}]
        } else {
            # a subcircuit instance names its cell last, before any parameters
            set fields {}
            foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend fields $field
            }
            set total [expr {$total + [cell_footprint [lindex $fields end] [expr {$depth + 1}]]}]
        }
    }
    return $total
}

# Every undrawn cell gets the drawn reference cell's ratio of area to device footprint
set reference_footprint [cell_footprint $reference]
if {$reference_footprint <= 0} {
    waveform::fail "$reference has no devices"
}
set factor [expr {$drawn_area / $reference_footprint}]
puts [format "drawn_%s_um2 = %.0f" $reference $drawn_area]
puts [format "footprint_%s_um2 = %.0f" $reference $reference_footprint]
puts [format "layout_factor = %.3f" $factor]
set total 0.0
foreach cell $cells {
    set cell_area [cell_footprint $cell]
    set total [expr {$total + $factor * $cell_area}]
    puts [format "footprint_%s_um2 = %.0f" $cell $cell_area]
    puts [format "estimate_%s_um2 = %.0f" $cell [expr {$factor * $cell_area}]]
}
puts [format "estimate_undrawn_um2 = %.0f" $total]
