# Core pair extraction: magic -dnull -noconsole -rcfile sky130A.magicrc core_pair_extract.tcl
# Run in a folder that holds core_pair.mag and its cells (make pair).

load core_pair
select top cell
extract do local
extract all

# hierarchical netlist for LVS, one core subcircuit placed twice
ext2spice lvs
ext2spice -o core_pair_lvs.spice

# flat netlist with every capacitance, for the LO table
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o core_pair_c.spice
quit -noprompt
