# Core pair schematic for LVS: tclsh core_pair_netlist.tcl core.spice core_pair_sch.spice
# Writes the core's netlist followed by core_pair, which places it twice.

lassign $argv core_netlist pair_netlist
set file [open $core_netlist]
set text [read $file]
close $file
# Magic names each poly resistor by its fixed width, as the kit's netgen setup expects
foreach {width name} {0.69 0p69 1.41 1p41} {
    set text [string map [list "sky130_fd_pr__res_high_po W=$width " "sky130_fd_pr__res_high_po_$name "] $text]
}
if {[regexp -line {sky130_fd_pr__res_high_po W=\S+} $text width]} { error "no fixed-width resistor for $width" }

if {![regexp -line {^\.subckt core (.*)$} $text - pins]} { error "no subckt core in $core_netlist" }

# LO pins become the pair's own, VSS is one net through the substrate, and
# every other pin stays a net of its own core
set lo {i {LOP LOIP LON LOIN} q {LOP LOQP LON LOQN}}
set file [open $pair_netlist w]
puts -nonewline $file $text
puts $file "\n.subckt core_pair LOIP LOIN LOQP LOQN"
foreach path {i q} {
    set nets [lmap pin $pins {
        if {[dict exists [dict get $lo $path] $pin]} {
            dict get [dict get $lo $path] $pin
        } elseif {$pin eq "VSS"} {
            set pin
        } else {
            string cat [string toupper $path] _ $pin
        }
    }]
    puts $file "x$path $nets core"
}
puts $file ".ends core_pair"
close $file
