# Calibration logic of the pair through the stock OpenROAD flow on sky130_fd_sc_hd
# Usage: tclsh flow/cal_fsm.tcl ?WORK_FOLDER?, which defaults to $SIGNOFF_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common command.tcl]

command::require logic_flow {FLOW_HOME PDK_ROOT}
set work [command::work_folder logic_flow $argv]

# Yosys's abc hangs where TMPDIR is long and TERM unset or dumb. One thread each, since the
# machine's cores are shared with the simulations.
set env(TMPDIR) /tmp
set env(NUM_CORES) 1
set env(ORRERY_ROOT) $root

# The flow runs from the work folder, so that nothing is written beside it
cd $work
command::run logic_flow flow.log make -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish

set folders {}
foreach kind {reports logs results} {
    lappend folders [file join $work $kind sky130hd cal_iq base]
}
if {[catch {exec tclsh [file join $root scripts flow_extract.tcl] {*}$folders} figures]} {
    command::fail logic_flow $figures
}
puts $figures
