# Mixer layout: magic -dnull -noconsole -rcfile sky130A.magicrc mixer.tcl
# Writes mixer.mag, its device cells and mixer.gds into the working folder.

source [file join [file dirname [info script]] devices.tcl]

namespace eval mixer {
    # Device sizes as in xschem/mixer.sch: type, total w, l, nf and the number
    # of equal parallel parts drawn (LVS merges them again)
    variable mos {
        MBD  {pfet 40  0.25 8  1}
        MBS  {pfet 310 0.25 62 2}
        MF   {pfet 400 0.15 40 1}
        MNP  {nfet 30  0.15 6  1}
        MNN  {nfet 30  0.15 6  1}
        MPP  {pfet 120 0.15 24 1}
        MPN  {pfet 120 0.15 24 1}
        MDPP {pfet 70  0.15 8  1}
        MDPN {pfet 70  0.15 8  1}
        MDNP {nfet 17  0.15 2  1}
        MDNN {nfet 17  0.15 2  1}
    }
    # MIM w and l
    variable mim {
        CC {22 22}
        CY {44 45}
        CLO {22 34}
    }
    # Poly resistors, 0.69 wide: total l and the number of equal parts in series
    variable poly {
        RB {40 2}
        RG {13 1}
    }

    # Spines at the left edge: net, left edge and width
    variable spines {
        VDD   0.3 2.0
        VSS   2.7 2.0
        VCM   5.1 0.6
        VBN   6.1 0.6
        VBP   7.1 0.6
        IBMIX 8.1 0.6
    }

    # Places one part with its diffusion centred at cy
    proc device {name label x cy} {
        lassign [mos_part $name] type w l nf
        set finger [expr {$w / $nf}]
        gate_framed_mos $type $label $finger $l $nf $x [expr {$cy - [mos_height $name] / 2.0}]
    }

    proc spine {net} {
        variable spines
        set index [lsearch -exact $spines $net]
        list [lindex $spines [expr {$index + 1}]] [lindex $spines [expr {$index + 2}]]
    }

    # Metal2 track from a spine to x, with its via2
    proc spine_track {net y1 y2 x} {
        variable origin
        lassign [spine $net] left width
        set left [expr {$origin + $left}]
        area metal2 $left $y1 $x $y2
        via via2 [expr {$left + 0.1}] [expr {$y1 + 0.05}] [expr {$left + $width - 0.1}] [expr {$y2 - 0.05}]
    }

    # Vias on strips: every strip of the list whose net matches, over the bar y1 y2
    proc strip_vias {place nets net y1 y2} {
        foreach sx [dict get $place strips] strip_net $nets {
            if {$strip_net eq $net} {
                area via1 [expr {$sx - 0.13}] [expr {$y1 + 0.1}] [expr {$sx + 0.13}] [expr {$y2 - 0.1}]
            }
        }
    }

    proc alternate {nf even odd} {
        set nets {}
        for {set i 0} {$i <= $nf} {incr i} { lappend nets [expr {$i % 2 ? $odd : $even}] }
        return $nets
    }

    # Gate drops from both frame straps to a track at y
    proc gate_drops {place y} {
        foreach sx [dict get $place straps] {
            area metal1 [expr {$sx - 0.085}] $y [expr {$sx + 0.085}] [dict get $place frame_bottom]
            via via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}]
        }
    }

    # Ring taps along the top or bottom edge of a device, metal1 to a track at y
    proc ring_taps {place edge y {count 0}} {
        set ring_y [dict get $place ring_$edge]
        set strips [dict get $place strips]
        set span [expr {[lindex $strips end] - [lindex $strips 0]}]
        if {$count == 0} { set count [expr {max(1, int($span / 3.0))}] }
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {[lindex $strips 0] + ($i + 0.5) * $span / $count}]
            tap_pad $x $ring_y
            area metal1 [expr {$x - 0.115}] [expr {min($ring_y, $y)}] [expr {$x + 0.115}] [expr {max($ring_y, $y)}]
            via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }

    # Metal1 down to the VSS rail, then via1 and via2 onto it
    proc to_vss_rail {x from} {
        variable base
        set y [expr {$base + 1.0}]
        area metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $from
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    proc draw {x y} {
        variable mim
        variable poly
        variable origin $x
        variable base $y

        lassign [dict get $mim CY] cy_w cy_l
        lassign [dict get $mim CLO] lo_w lo_l
        lassign [dict get $mim CC] cc_w cc_l
        lassign [dict get $poly RG] rg_l
        lassign [dict get $poly RB] rb_l rb_parts
        set rb_part [expr {$rb_l / double($rb_parts)}]
        if {$rb_parts % 2} { error "RB needs an even number of parts, so that both ends are at its foot" }

        # axis from the wider of the bands' left halves
        set middle_half [expr {$cy_w / 2.0 + 0.93 + 3.0 + $lo_w + 1.86 + 1.0 + 1.99 + 0.8 + 1.99}]
        set bottom_half [expr {[mos_width MF] / 2.0 + 2.0 + [mos_width MBS] + 0.6 + [mos_width MBD] \
            + 1.5 + $rb_parts * 1.99 + ($rb_parts - 1) * 0.8}]
        set axis [expr {$x + 10.0 + max($middle_half, $bottom_half)}]

        # bottom rails and tracks
        set vss_rail [list [expr {$y + 0.0}] [expr {$y + 2.0}]]
        set vdd_rail [list [expr {$y + 2.4}] [expr {$y + 4.4}]]
        set ibmix_y [expr {$y + 5.2}]
        set gate_y [expr {$y + 6.3}]

        # follower row: MBD, MBS, MF on the axis, MBS
        set row_base [expr {$y + 7.4}]
        set row_cy [expr {$row_base + max([mos_height MF], [mos_height MBS]) / 2.0}]
        set mf [device MF MF [expr {$axis - [mos_width MF] / 2.0}] $row_cy]
        set mbs_a [device MBS MBS0 [expr {[dict get $mf left] - 2.0 - [mos_width MBS]}] $row_cy]
        set mbs_b [device MBS MBS1 [expr {[dict get $mf right] + 2.0}] $row_cy]
        set mbd [device MBD MBD [expr {[dict get $mbs_a left] - 0.6 - [mos_width MBD]}] $row_cy]
        area nwell [expr {[dict get $mbd left] - 0.18}] [expr {[dict get $mbs_a bottom] - 0.18}] \
            [expr {[dict get $mbs_a right] + 0.18}] [expr {[dict get $mbs_a top] + 0.18}]

        set bar_half [expr {min([mos_finger MBS], [mos_finger MF], [mos_finger MBD]) / 2.0}]
        set lower [list [expr {$row_cy - $bar_half + 0.1}] [expr {$row_cy - 0.2}]]
        set upper [list [expr {$row_cy + 0.2}] [expr {$row_cy + $bar_half - 0.1}]]

        # follower row bars: VDD below on MBD and MBS, VSS below on MF, FOLLOW above
        lassign $lower l1 l2
        lassign $upper u1 u2
        area metal2 [expr {[dict get $mbd left] + 0.3}] $l1 [expr {[dict get $mbs_a right] - 0.3}] $l2
        area metal2 [expr {[dict get $mbs_b left] + 0.3}] $l1 [expr {[dict get $mbs_b right] - 0.3}] $l2
        area metal2 [expr {[dict get $mf left] + 0.3}] $l1 [expr {[dict get $mf right] - 0.3}] $l2
        area metal2 [expr {[dict get $mbs_a left] + 0.3}] $u1 [expr {[dict get $mbs_b right] - 0.3}] $u2
        area metal2 [expr {[dict get $mbd left] + 0.3}] $u1 [expr {[dict get $mbd right] - 0.3}] $u2
        lassign [mos_part MBS] - - - mbs_nf
        lassign [mos_part MF] - - - mf_nf
        foreach unit [list $mbs_a $mbs_b] {
            strip_vias $unit [alternate $mbs_nf VDD FOLLOW] VDD $l1 $l2
            strip_vias $unit [alternate $mbs_nf VDD FOLLOW] FOLLOW $u1 $u2
        }
        strip_vias $mf [alternate $mf_nf FOLLOW VSS] FOLLOW $u1 $u2
        strip_vias $mf [alternate $mf_nf FOLLOW VSS] VSS $l1 $l2
        lassign [mos_part MBD] - - - mbd_nf
        strip_vias $mbd [alternate $mbd_nf VDD IBMIX] VDD $l1 $l2
        strip_vias $mbd [alternate $mbd_nf VDD IBMIX] IBMIX $u1 $u2

        # follower row gates, ties and supply straps
        gate_drops $mf $gate_y
        foreach unit [list $mbs_a $mbs_b $mbd] { gate_drops $unit $ibmix_y }
        ring_taps $mbs_a bottom [expr {$y + 3.4}]
        ring_taps $mbs_b bottom [expr {$y + 3.4}]
        set mf_strips [dict get $mf strips]
        set mf_span [expr {[lindex $mf_strips end] - [lindex $mf_strips 0]}]
        for {set i 0} {$i < 5} {incr i} {
            # the follower's well is its source, tied to the FOLLOW bar below
            set tx [expr {[lindex $mf_strips 0] + ($i + 0.5) * $mf_span / 5}]
            set ring_y [dict get $mf ring_top]
            tap_pad $tx $ring_y
            via via1 [expr {$tx - 0.13}] [expr {$ring_y + 0.05}] [expr {$tx + 0.13}] [expr {$ring_y + 0.31}]
            area metal2 [expr {$tx - 0.15}] [expr {$u2 - 0.2}] [expr {$tx + 0.15}] [expr {$ring_y + 0.31}]
        }
        foreach unit [list $mbs_a $mbs_b] {
            foreach fraction {0.25 0.75} {
                set sx [expr {[dict get $unit left] + $fraction * ([dict get $unit right] - [dict get $unit left])}]
                area metal3 [expr {$sx - 2.0}] [expr {$y + 2.5}] [expr {$sx + 2.0}] $l2
                via via2 [expr {$sx - 1.9}] [expr {$l1 + 0.1}] [expr {$sx + 1.9}] [expr {$l2 - 0.1}]
                via via2 [expr {$sx - 1.9}] [expr {$y + 2.65}] [expr {$sx + 1.9}] [expr {$y + 4.15}]
            }
        }
        set mbd_x [dict get $mbd cx]
        area metal3 [expr {$mbd_x - 0.5}] [expr {$ibmix_y - 0.3}] [expr {$mbd_x + 0.5}] $u2
        via via2 [expr {$mbd_x - 0.4}] [expr {$u1 + 0.1}] [expr {$mbd_x + 0.4}] [expr {$u2 - 0.1}]
        via via2 [expr {$mbd_x - 0.2}] [expr {$ibmix_y - 0.2}] [expr {$mbd_x + 0.2}] [expr {$ibmix_y + 0.2}]
        area metal3 [expr {$axis - 7.0}] [expr {$y + 0.5}] [expr {$axis + 7.0}] $l2
        via via2 [expr {$axis - 6.9}] [expr {$l1 + 0.1}] [expr {$axis + 6.9}] [expr {$l2 - 0.1}]

        # input coupling and gate bias: CC right of the row, RB left of it
        set cc [cap_mim_m3_1 CC $cc_w $cc_l [expr {[dict get $mbs_b right] + 2.0}] $row_base 1]
        set cc_x [dict get $cc cx]
        area metal3 [expr {$cc_x - 0.5}] [expr {$gate_y - 0.3}] [expr {$cc_x + 0.5}] [expr {$row_base + 0.5}]
        via via2 [expr {$cc_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$cc_x + 0.2}] [expr {$gate_y + 0.2}]
        set rb_x [expr {[dict get $mbd left] - 1.5 - $rb_parts * 1.99 - ($rb_parts - 1) * 0.8}]
        set rb {}
        for {set i 0} {$i < $rb_parts} {incr i} {
            set unit [res_high_po RB$i $rb_part [expr {$rb_x + $i * 2.79}] $row_base]
            lappend rb $unit
            to_vss_rail [expr {[dict get $unit cx] + 0.7}] [dict get $unit ring_bottom]
            tap_pad [expr {[dict get $unit cx] + 0.7}] [dict get $unit ring_bottom]
        }
        # series chain: GATE at the first unit's foot, VSS at the last one's
        set first [lindex $rb 0]
        set fx [dict get $first cx]
        area metal1 [expr {$fx - 0.15}] $gate_y [expr {$fx + 0.15}] [dict get $first terminal_bottom]
        via via1 [expr {$fx - 0.13}] [expr {$gate_y - 0.13}] [expr {$fx + 0.13}] [expr {$gate_y + 0.13}]
        for {set i 1} {$i < $rb_parts} {incr i} {
            set a [lindex $rb [expr {$i - 1}]]
            set b [lindex $rb $i]
            set edge [expr {$i % 2 ? "top" : "bottom"}]
            set level [expr {$edge eq "top" ? [dict get $a ring_top] + 0.4 : [dict get $a ring_bottom] - 0.4}]
            foreach unit [list $a $b] {
                set ux [dict get $unit cx]
                set terminal [dict get $unit terminal_$edge]
                area metal1 [expr {$ux - 0.15}] [expr {min($terminal, $level)}] [expr {$ux + 0.15}] [expr {max($terminal, $level) + 0.15}]
            }
            area metal1 [expr {[dict get $a cx] - 0.15}] $level [expr {[dict get $b cx] + 0.15}] [expr {$level + 0.3}]
        }
        set last [lindex $rb end]
        to_vss_rail [dict get $last cx] [dict get $last terminal_bottom]

        area metal2 [expr {$fx - 0.3}] [expr {$gate_y - 0.3}] [expr {$cc_x + 0.3}] [expr {$gate_y + 0.3}]

        # rails and bias tracks of the follower band
        lassign [spine VSS] vss_left
        area metal3 [expr {$x + $vss_left}] [lindex $vss_rail 0] [dict get $mf right] [lindex $vss_rail 1]
        spine_track VDD {*}$vdd_rail [expr {[dict get $mbs_b right] - 0.3}]
        spine_track IBMIX [expr {$ibmix_y - 0.3}] [expr {$ibmix_y + 0.3}] [expr {[lindex [dict get $mbs_b straps] end] + 0.3}]

        # FOLLOW up to CY's top plate
        set band_top [expr {max([dict get [lindex $rb 0] top], [dict get $cc top], [dict get $mf top]) + 0.8}]
        set follow_via [list $band_top [expr {$band_top + 1.0}]]
        area metal3 [expr {$axis - 7.0}] $u1 [expr {$axis + 7.0}] [lindex $follow_via 1]
        via via2 [expr {$axis - 6.9}] [expr {$u1 + 0.1}] [expr {$axis + 6.9}] [expr {$u2 - 0.1}]
        via via3 [expr {$axis - 6.8}] [expr {$band_top + 0.1}] [expr {$axis + 6.8}] [expr {$band_top + 0.9}]

        # middle band tracks: VBP, VBN, VSS
        set vbp_y [expr {$band_top + 1.9}]
        set vbn_y [expr {$band_top + 3.0}]
        set vss_y [expr {$band_top + 4.1}]
        set middle_base [expr {$band_top + 6.0}]
        area metal4 [expr {$axis - 7.0}] $band_top [expr {$axis + 7.0}] [expr {$middle_base + 1.5}]

        # CY on the axis, LO MIMs in two columns: LOP's in the upper row
        set cy [cap_mim_m3_1 CY $cy_w $cy_l [expr {$axis - $cy_w / 2.0 - 0.93}] $middle_base]
        set lo_pitch [expr {$lo_l + 0.4 + 1.5}]
        set left_column [expr {[dict get $cy left] - 3.0 - $lo_w - 1.86}]
        set right_column [expr {[dict get $cy right] + 3.0}]
        set cpp [cap_mim_m3_1 CPP $lo_w $lo_l $left_column $middle_base]
        set cnp [cap_mim_m3_1 CNP $lo_w $lo_l $left_column [expr {$middle_base + $lo_pitch}]]
        set cnn [cap_mim_m3_1 CNN $lo_w $lo_l $right_column $middle_base 1]
        set cpn [cap_mim_m3_1 CPN $lo_w $lo_l $right_column [expr {$middle_base + $lo_pitch}] 1]
        set middle_top [expr {max([dict get $cy top], [dict get $cnp top])}]

        # gate bias resistors outside the columns, tops level with the caps
        set rg_y [expr {$middle_top - $rg_l - 5.46}]
        set rgpp [res_high_po RGPP $rg_l [expr {$left_column - 1.0 - 1.99}] $rg_y]
        set rgnp [res_high_po RGNP $rg_l [expr {$left_column - 1.0 - 1.99 - 0.8 - 1.99}] $rg_y]
        set rgpn [res_high_po RGPN $rg_l [expr {[dict get $cnn right] + 1.0}] $rg_y]
        set rgnn [res_high_po RGNN $rg_l [expr {[dict get $cnn right] + 1.0 + 1.99 + 0.8}] $rg_y]

        # gate tracks above the middle band
        set track(GNP) [expr {$middle_top + 1.1}]
        set track(GPP) [expr {$middle_top + 2.1}]
        set track(GPN) [expr {$middle_top + 3.1}]
        set track(GNN) [expr {$middle_top + 4.1}]

        # The PMOS gates are biased at VSS rather than VBP, for drive at ss_cold.
        foreach {unit gate bias} [list $rgnp GNP VBN $rgpp GPP VSS $rgpn GPN VSS $rgnn GNN VBN] {
            set ux [dict get $unit cx]
            set ty $track($gate)
            area metal1 [expr {$ux - 0.15}] [dict get $unit terminal_top] [expr {$ux + 0.15}] $ty
            via via1 [expr {$ux - 0.13}] [expr {$ty - 0.13}] [expr {$ux + 0.13}] [expr {$ty + 0.13}]
            set by [expr {$bias eq "VBN" ? $vbn_y : $vss_y}]
            area metal1 [expr {$ux - 0.15}] $by [expr {$ux + 0.15}] [dict get $unit terminal_bottom]
            via via1 [expr {$ux - 0.13}] [expr {$by - 0.13}] [expr {$ux + 0.13}] [expr {$by + 0.13}]
            set tx [expr {$ux + 0.7}]
            set ring_y [dict get $unit ring_bottom]
            tap_pad $tx $ring_y
            via via1 [expr {$tx - 0.13}] [expr {$ring_y - 0.31}] [expr {$tx + 0.13}] [expr {$ring_y - 0.05}]
            area metal2 [expr {$tx - 0.15}] [expr {$vss_y - 0.3}] [expr {$tx + 0.15}] [expr {$ring_y - 0.05}]
        }
        set right_end [expr {[dict get $rgnn cx] + 1.0}]
        spine_track VBN [expr {$vbn_y - 0.3}] [expr {$vbn_y + 0.3}] $right_end
        spine_track VSS [expr {$vss_y - 0.3}] [expr {$vss_y + 0.3}] $right_end

        # bottom plates up to the gate tracks: upper caps straight up, lower caps
        # by a strap between the column and CY
        foreach {cap gate} [list $cnp GNP $cpn GPN] {
            set cx [dict get $cap cx]
            area metal3 [expr {$cx - 0.5}] [expr {[dict get $cap top] - 0.5}] [expr {$cx + 0.5}] [expr {$track($gate) + 0.3}]
            via via2 [expr {$cx - 0.4}] [expr {$track($gate) - 0.2}] [expr {$cx + 0.4}] [expr {$track($gate) + 0.2}]
        }
        foreach {cap gate side} [list $cpp GPP 1 $cnn GNN -1] {
            if {$side > 0} {
                set edge [dict get $cap right]
            } else {
                set edge [dict get $cap left]
            }
            set near [expr {$edge + $side * 0.4}]
            set far [expr {$edge + $side * 1.4}]
            area metal3 [expr {min($near, $far)}] [expr {[dict get $cap bottom] + 1.0}] [expr {max($near, $far)}] [expr {$track($gate) + 0.3}]
            area metal3 [expr {min($edge - $side * 0.5, $far)}] [expr {[dict get $cap bottom] + 1.0}] \
                [expr {max($edge - $side * 0.5, $far)}] [expr {[dict get $cap top] - 1.0}]
            set sx [expr {($near + $far) / 2.0}]
            via via2 [expr {$sx - 0.4}] [expr {$track($gate) - 0.2}] [expr {$sx + 0.4}] [expr {$track($gate) + 0.2}]
        }

        # LO lines on metal5, LOP on the upper row. Neither may cross CY, since a line over
        # its top plate couples one LO phase into FOLLOW: LON climbs over the left column,
        # crosses between CY's top edge and LOP's line, and drops over the right column.
        set lop_y [dict get $cnp cy]
        set lon_y [dict get $cpp cy]
        set lon_cross [expr {$lop_y - 1.0 - 1.6 - 1.0 - 0.5}]
        if {$lon_cross - 1.0 < [dict get $cy top] + 2.0} { error "no room for LON between CY and LOP's line" }
        foreach {net index caps} [list LOP 2 [list $cnp $cpn] LON 3 [list $cpp $cnn]] {
            set ly [dict get [lindex $caps 0] cy]
            foreach cap $caps {
                set cx [dict get $cap cx]
                via via4 [expr {$cx - 0.8}] [expr {$ly - 0.8}] [expr {$cx + 0.8}] [expr {$ly + 0.8}]
            }
            port_pin $net $index signal input metal5 $x [expr {$ly - 1.0}] [expr {$x + 2.0}] [expr {$ly + 1.0}]
        }
        set left_x [dict get $cnp cx]
        set right_x [dict get $cpn cx]
        area metal5 $x [expr {$lop_y - 1.0}] [expr {$right_x + 1.0}] [expr {$lop_y + 1.0}]
        area metal5 $x [expr {$lon_y - 1.0}] [expr {$left_x + 1.0}] [expr {$lon_y + 1.0}]
        area metal5 [expr {$left_x - 1.0}] [expr {$lon_y - 1.0}] [expr {$left_x + 1.0}] [expr {$lon_cross + 1.0}]
        area metal5 [expr {$left_x - 1.0}] [expr {$lon_cross - 1.0}] [expr {$right_x + 1.0}] [expr {$lon_cross + 1.0}]
        area metal5 [expr {$right_x - 1.0}] [expr {$lon_y - 1.0}] [expr {$right_x + 1.0}] [expr {$lon_cross + 1.0}]

        # switch row, PMOS halves by the axis on one VCM well
        set row_devices {MPP MDPP MNP MDNP}
        set mirror {MPP MPN MDPP MDPN MNP MNN MDNP MDNN}
        set gaps {MPP 0.5 MDPP 0.6 MNP 1.2 MDNP 0.6}
        set tallest 0
        foreach name $row_devices { set tallest [expr {max($tallest, [mos_height $name])}] }
        set switch_base [expr {$track(GNN) + 1.2}]
        set switch_cy [expr {$switch_base + $tallest / 2.0}]
        set inner $axis
        foreach name $row_devices {
            set inner [expr {$inner - [dict get $gaps $name]}]
            set place($name) [device $name $name [expr {$inner - [mos_width $name]}] $switch_cy]
            set twin [dict get $mirror $name]
            set place($twin) [device $twin $twin [expr {2 * $axis - $inner}] $switch_cy]
            set inner [expr {$inner - [mos_width $name] - [dict get $gaps $name]}]
        }
        set well_low 1e9
        set well_high -1e9
        foreach name {MDPP MPP MPN MDPN} {
            set well_low [expr {min($well_low, [dict get $place($name) bottom])}]
            set well_high [expr {max($well_high, [dict get $place($name) top])}]
        }
        area nwell [expr {[dict get $place(MDPP) left] - 0.18}] [expr {$well_low - 0.18}] \
            [expr {[dict get $place(MDPN) right] + 0.18}] [expr {$well_high + 0.18}]

        set switch_half [expr {min([mos_finger MNP], [mos_finger MPP], [mos_finger MDPP], [mos_finger MDNP]) / 2.0}]
        set s1 [expr {$switch_cy - $switch_half + 0.1}]
        set s2 [expr {$switch_cy - 0.2}]
        set d1 [expr {$switch_cy + 0.2}]
        set d2 [expr {$switch_cy + $switch_half - 0.1}]
        set row_top [expr {$switch_cy + $tallest / 2.0}]
        set vcm_y [expr {$row_top + 0.9}]
        set vss_top_y [expr {$row_top + 2.0}]
        set bb_bottom [expr {$row_top + 2.8}]
        set bb_top [expr {$row_top + 4.8}]

        # switch bars: SWITCH below across the four switches, BBP and BBN above
        area metal2 [expr {[dict get $place(MNP) left] + 0.3}] $s1 [expr {[dict get $place(MNN) right] - 0.3}] $s2
        area metal2 [expr {[dict get $place(MDNP) left] + 0.3}] $d1 [expr {[dict get $place(MPP) right] - 0.3}] $d2
        area metal2 [expr {[dict get $place(MPN) left] + 0.3}] $d1 [expr {[dict get $place(MDNN) right] - 0.3}] $d2
        foreach {name output gate} {MNP BBP GNP MPP BBP GPP MNN BBN GNN MPN BBN GPN} {
            lassign [mos_part $name] - - - nf
            strip_vias $place($name) [alternate $nf SWITCH $output] SWITCH $s1 $s2
            strip_vias $place($name) [alternate $nf SWITCH $output] $output $d1 $d2
            gate_drops $place($name) $track($gate)
        }
        foreach {name output gate} {MDPP BBP GPN MDNP BBP GNN MDPN BBN GPP MDNN BBN GNP} {
            lassign [mos_part $name] - - - nf
            strip_vias $place($name) [alternate $nf $output $output] $output $d1 $d2
            gate_drops $place($name) $track($gate)
        }
        foreach gate {GNP GPP GPN GNN} {
            set ty $track($gate)
            area metal2 [expr {[dict get $rgnp left]}] [expr {$ty - 0.3}] [expr {[dict get $rgnn right]}] [expr {$ty + 0.3}]
        }

        # ring ties: NMOS to VSS, PMOS to VCM, both on tracks above the row
        foreach name {MDNP MNP MNN MDNN} { ring_taps $place($name) top $vss_top_y }
        foreach name {MDPP MPP MPN MDPN} { ring_taps $place($name) top $vcm_y }
        spine_track VCM [expr {$vcm_y - 0.3}] [expr {$vcm_y + 0.3}] [expr {[dict get $place(MDPN) right]}]
        spine_track VSS [expr {$vss_top_y - 0.3}] [expr {$vss_top_y + 0.3}] [expr {[dict get $place(MDNN) right]}]

        # SWITCH straps down into CY's bottom plate
        foreach sx [list [dict get $place(MPP) cx] $axis [dict get $place(MPN) cx]] {
            area metal3 [expr {$sx - 1.5}] [expr {[dict get $cy top] - 0.5}] [expr {$sx + 1.5}] $s2
            via via2 [expr {$sx - 1.4}] [expr {$s1 + 0.1}] [expr {$sx + 1.4}] [expr {$s2 - 0.1}]
        }

        # BBP and BBN straps up to their bars at the top edge, mirror images
        foreach {side net index devices} {-1 BBP 4 {MPP MDPP MNP MDNP} 1 BBN 5 {MPN MDPN MNN MDNN}} {
            set xs {}
            foreach name $devices {
                set left [dict get $place($name) left]
                set right [dict get $place($name) right]
                if {$right - $left > 8.0} {
                    lappend xs [expr {$left + 0.25 * ($right - $left)}] [expr {$left + 0.75 * ($right - $left)}]
                } else {
                    lappend xs [expr {($left + $right) / 2.0}]
                }
            }
            foreach sx $xs {
                area metal3 [expr {$sx - 0.75}] $d1 [expr {$sx + 0.75}] $bb_bottom
                via via2 [expr {$sx - 0.65}] [expr {$d1 + 0.1}] [expr {$sx + 0.65}] [expr {$d2 - 0.1}]
            }
            set outer [lindex [lsort -real $xs] [expr {$side < 0 ? 0 : "end"}]]
            set inner [lindex [lsort -real $xs] [expr {$side < 0 ? "end" : 0}]]
            port_pin $net $index signal bidirectional metal3 [expr {min($outer, $inner) - 0.75}] $bb_bottom \
                [expr {max($outer, $inner) + 0.75}] $bb_top
        }

        # spines and the remaining ports
        variable spines
        foreach {net left width} $spines {
            set low [expr {$net in {VDD VSS} ? $y : $y + 2.4}]
            switch -- $net {
                VDD { set high [lindex $vdd_rail 1] }
                VSS { set high [expr {$vss_top_y + 0.3}] }
                VCM { set high [expr {$vcm_y + 0.3}] }
                VBN { set high [expr {$vbn_y + 0.3}] }
                VBP { set high [expr {$vbp_y + 0.3}] }
                IBMIX { set high [expr {$ibmix_y + 0.3}] }
            }
            area metal3 [expr {$x + $left}] $low [expr {$x + $left + $width}] $high
        }
        set index 5
        foreach {net use class} {VBN signal input VBP signal input VCM signal input
                                 VDD power bidirectional VSS ground bidirectional IBMIX signal bidirectional} {
            lassign [spine $net] left width
            set low [expr {$net in {VDD VSS} ? $y : $y + 2.4}]
            port_pin $net [incr index] $use $class metal3 [expr {$x + $left}] $low [expr {$x + $left + $width}] [expr {$low + 1.0}]
        }

        # RF on a metal4 tab off CC's top plate
        set rf_y [dict get $cc cy]
        set rf_right [expr {[dict get $cc right] + 0.5}]
        area metal4 [expr {[dict get $cc plate_right] - 1.0}] [expr {$rf_y - 1.5}] $rf_right [expr {$rf_y + 1.5}]
        port_pin RF 1 signal input metal4 [expr {$rf_right - 1.0}] [expr {$rf_y - 1.5}] $rf_right [expr {$rf_y + 1.5}]
    }

    proc cell {x y} { block_cell mixer $x $y }
}

if {![info exists core_layout]} { block_write mixer }
