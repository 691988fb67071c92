# Antenna check of the drawn core: magic -dnull -noconsole -rcfile sky130A.magicrc antenna.tcl
# Run in a folder that holds core.mag and its cells (make antenna).

load core
select top cell
extract do local
extract all
antennacheck debug
antennacheck
quit -noprompt
