# Core pair DRC: magic -dnull -noconsole -rcfile sky130A.magicrc core_pair_drc.tcl
# Run in an empty folder (make pair).

# The GDS is read back and flattened, since Magic's check of the .mag hierarchy flags
# via4 over the MIM cells and via1 inside the device cells, which are sound once merged.
gds read [file join [file dirname [info script]] .. build layout core_pair.gds]
load core_pair
flatten core_pair_flat
load core_pair_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "core_pair DRC: [drc list count total]"
foreach {rule boxes} [drc listall why] {
    foreach rect $boxes { puts "  $rule: [lmap value $rect {expr {$value / 200.0}}]" }
}
quit -noprompt
