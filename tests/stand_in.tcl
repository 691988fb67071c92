# Bench decks run on stand-in cells with known answers

# Writes BENCH's deck to the build folder with the supplies set, every include that names one of
# DROPPED replaced once by STAND_IN, other project includes made absolute and each line passed
# through the regsub pairs of EDITS; runs ngspice there and returns {status output}.
proc stand_in_run {name bench stand_in dropped edits} {
    global root build
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] "\n"]
    close $channel
    set deck [file normalize [file join $build $name.sp]]
    set stand_in [file normalize $stand_in]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".param vdd=1.8 dvdd=1.8"
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {$path in $dropped} {
                if {$placed} {
                    continue
                }
                set line ".include $stand_in"
                set placed 1
            } elseif {[file pathtype $path] eq "relative"} {
                set line ".include [file join $root $path]"
            }
        }
        foreach {pattern replacement} $edits {
            regsub -- $pattern $line $replacement line
        }
        puts $channel $line
    }
    close $channel
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    return [list $status $output]
}

# Writes a stand-in netlist; STAND_IN_BLOCKS names the shared stand-ins of the blocks around a core
proc stand_in_write {path text} {
    global here
    set channel [open $path w]
    puts -nonewline $channel [string map [list STAND_IN_BLOCKS [file join $here cases stand_in_blocks.spice]] $text]
    close $channel
}
