# Common-mode loop bench's margins, on stand-in cores whose loop gain is a known three-pole
# response, A / (1 + s / p)^3 with p at 10 MHz: the phase reaches -180 degrees at sqrt(3) p, where
# the gain is A / 8

source [file join $here stand_in.tcl]

set stand_in [file join $build cm_loop_cells.spice]
stand_in_write $stand_in {.subckt core RF LOP LON BBP BBN D5 D4 D3 D2 D1 D0 VCM VBN VBP VDD VSS IBMIX
+ IBCM IBDAC CMO CT gain=4
rload CT VSS 1Meg
eamplifier n1 VSS CT VSS {-gain}
r1 n1 m1 1k
c1 m1 VSS 15.9155p
ebuffer1 n2 VSS m1 VSS 1
r2 n2 m2 1k
c2 m2 VSS 15.9155p
ebuffer2 n3 VSS m2 VSS 1
r3 n3 m3 1k
c3 m3 VSS 15.9155p
eoutput out VSS m3 VSS 1
routput out CMO 1
rgnp xmixer_gnp VSS 1Meg
rgpp xmixer_gpp VSS 1Meg
rgnn xmixer_gnn VSS 1Meg
rgpn xmixer_gpn VSS 1Meg
rrf RF VSS 1Meg
rbbp BBP VSS 1k
rbbn BBN VSS 1k
.ends core
.include STAND_IN_BLOCKS
}

set loop_tolerances {phase_margin_i_deg 0.3 phase_margin_q_deg 0.3 gain_margin_i_db 0.1
    gain_margin_q_db 0.1 unity_gain_i_mhz 0.2 phase_crossover_i_mhz 0.3 dc_loop_gain_i_db 0.05
    phase_margin_deg 0.3 gain_margin_db 0.1}
foreach {name gains expected} {
    cm_loop_i_weaker {4 2.5} {phase_margin_i_deg 27.14 phase_margin_q_deg 52.38 gain_margin_i_db 6.02
        gain_margin_q_db 10.10 unity_gain_i_mhz 12.33 phase_crossover_i_mhz 17.32
        dc_loop_gain_i_db 12.04 phase_margin_deg 27.14 gain_margin_db 6.02}
    cm_loop_q_weaker {2.5 4} {phase_margin_i_deg 52.38 phase_margin_q_deg 27.14
        phase_margin_deg 27.14 gain_margin_db 6.02}
} {
    lassign $gains gain_i gain_q
    set result [stand_in_run $name cm_loop $stand_in {spice/core.spice} \
        [list {cti core\s*$} "cti core gain=$gain_i" {ctq core\s*$} "ctq core gain=$gain_q"]]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] $expected $loop_tolerances
    }
}

# a loop that never reaches unity gain has no margin to print and must fail
set result [stand_in_run cm_loop_no_crossover cm_loop $stand_in {spice/core.spice} \
    [list {cti core\s*$} "cti core gain=0.5" {ctq core\s*$} "ctq core gain=0.5"]]
report cm_loop_no_crossover [expr {[lindex $result 0] != 0
    || ![regexp {\nphase_margin_deg = } "\n[lindex $result 1]"]}] [lindex $result 1]
