# Deck composition of the command benches (benches/common/simulate.tcl): ngspice lowercases a
# d_cosim's sim_args, so compose copies the compiled logic into the run folder and names it there in
# lower case. The stand-in root has capitals in its name, as a checkout's folder may.

# Composes the case's deck in a fresh stand-in root, with the compiled logic present if LOGIC is 1
proc compose_run {project logic} {
    global root build here
    file delete -force $project
    file mkdir [file join $project benches] [file join $project run]
    if {$logic} {
        file mkdir [file join $project build rtl]
        set channel [open [file join $project build rtl Logic_Pair.vvp] w]
        puts $channel "stand-in for a compiled logic file"
        close $channel
    }
    file copy [file join $here cases compose_cosim.sp] [file join $project benches compose_cosim.sp]
    set driver [file join $build compose_driver.tcl]
    set channel [open $driver w]
    puts $channel {
        set bench compose_test
        set env(SIGNOFF_HEADER) header.spice
        set env(SIGNOFF_NETLIST) netlist.spice
        set env(SIGNOFF_DIR) run
        cd [lindex $argv 0]
        source [lindex $argv 1]
        cd run
        compose benches/compose_cosim.sp deck.sp {}
    }
    close $channel
    set status [catch {exec tclsh $driver $project [file join $root benches common simulate.tcl] 2>@1} output]
    return [list $status $output]
}

set project [file join $build Compose_Root]
set result [compose_run $project 1]
if {[lindex $result 0] != 0} {
    report compose_cosim_copied 0 [lindex $result 1]
} else {
    set channel [open [file join $project run deck.sp]]
    set deck [read $channel]
    close $channel
    set copy [file join $project run logic_pair.vvp]
    if {[string first {sim_args=["./logic_pair.vvp"]} $deck] < 0 || [string first {$ROOT} $deck] >= 0} {
        report compose_cosim_copied 0 "the deck does not name ./logic_pair.vvp: $deck"
    } elseif {![file exists $copy]} {
        report compose_cosim_copied 0 "no copy of the logic in the run folder"
    } else {
        set channel [open $copy]
        set text [read $channel]
        close $channel
        report compose_cosim_copied [expr {$text eq "stand-in for a compiled logic file\n"}] \
            "the copy differs from the logic: $text"
    }
}

check_error compose_cosim_missing [compose_run $project 0] "could not be copied"
