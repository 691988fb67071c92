# Switch bench's on-resistance figures, on a stand-in core whose switches are known resistances:
# each conducts through an NMOS and a PMOS half of 200 ohm at VCM, each half on when its gate is
# on the conducting side, and each rising linearly with the switch node by SLOPE per volt. The
# gates are AC-coupled from the LO to VBN (NMOS) and VSS (PMOS), as in the mixer.

source [file join $here stand_in.tcl]

proc switch_cells {path slope_a slope_b} {
    stand_in_write $path [string map [list SLOPE_A $slope_a SLOPE_B $slope_b] {
.subckt core RF LOP LON BBP BBN D5 D4 D3 D2 D1 D0 VCM VBN VBP VDD VSS IBMIX IBCM IBDAC CMO CT
cgnp LOP xmixer_gnp 1p
rgnp xmixer_gnp VBN 10k
cgnn LON xmixer_gnn 1p
rgnn xmixer_gnn VBN 10k
cgpp LON xmixer_gpp 1p
rgpp xmixer_gpp VSS 10k
cgpn LOP xmixer_gpn 1p
rgpn xmixer_gpn VSS 10k
bswitch_a BBP xmixer_switch i = (v(BBP) - v(xmixer_switch)) * ((v(xmixer_gnp) > 0.9) + (v(xmixer_gpp) < 0.2))
+ / (200 * (1 + SLOPE_A * (v(xmixer_switch) - 0.54)))
bswitch_b BBN xmixer_switch i = (v(BBN) - v(xmixer_switch)) * ((v(xmixer_gnn) > 0.9) + (v(xmixer_gpn) < 0.2))
+ / (200 * (1 + SLOPE_B * (v(xmixer_switch) - 0.54)))
rnode xmixer_switch VSS 1e12
rbbp BBP VCM 10k
rbbn BBN VCM 10k
rrf RF VSS 1Meg
rct CT VSS 1Meg
.ends core
.include STAND_IN_BLOCKS
}]
}

# Over VCM +- 0.2 V a slope of 0.5 per volt takes 100 ohm to 90 and 110 ohm, so 20%
set switch_tolerances {ron_spread_pct 0.1 ron_vcm_ohm 0.1 ron_min_ohm 0.1 ron_max_ohm 0.1
    nmos_share_min_pct 0.1 nmos_share_max_pct 0.1 state_mismatch_pct 0.05 vcm_v 0.001
    gate_swing_nmos_mv 20 gate_swing_pmos_mv 20}
foreach {name slopes expected} {
    switch_state_a_wider {0.5 0.25} {ron_spread_pct 20.0 ron_vcm_ohm 100.0 ron_min_ohm 90.0
        ron_max_ohm 110.0 nmos_share_min_pct 50.0 nmos_share_max_pct 50.0 state_mismatch_pct 0.0
        vcm_v 0.54 gate_swing_nmos_mv 900 gate_swing_pmos_mv 900}
    switch_state_b_wider {0.25 0.5} {ron_spread_pct 20.0 ron_min_ohm 90.0 ron_max_ohm 110.0}
} {
    set cells [file join $build $name.spice]
    switch_cells $cells {*}$slopes
    set result [stand_in_run $name switch_bench $cells {spice/core.spice} {}]
    if {[lindex $result 0] != 0} {
        report $name 0 [lindex $result 1]
    } else {
        check_figures $name [lindex $result 1] $expected $switch_tolerances
    }
}

# a switch that never conducts leaves no resistance to print and must fail
set cells [file join $build switch_open.spice]
switch_cells $cells 0.5 0.5
set channel [open $cells]
set text [string map {"> 0.9" "> 5" "< 0.2" "< -5"} [read $channel]]
close $channel
stand_in_write $cells $text
set result [stand_in_run switch_open switch_bench $cells {spice/core.spice} {}]
report switch_open [expr {[lindex $result 0] != 0 || ![regexp {\nron_spread_pct = } "\n[lindex $result 1]"]}] \
    [lindex $result 1]
