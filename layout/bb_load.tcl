# Baseband load layout: magic -dnull -noconsole -rcfile sky130A.magicrc bb_load.tcl
# Writes bb_load.mag, its device cells and bb_load.gds into the working folder.

source [file join [file dirname [info script]] devices.tcl]

namespace eval bb_load {
    # Device sizes as in xschem/bb_load.sch: type, total w, l, nf and the number
    # of equal parallel parts drawn (LVS merges them again)
    variable mos {
        MBD {pfet 10  0.25 2  1}
        MT  {pfet 300 0.25 60 2}
        MIS {pfet 160 0.15 32 2}
        MIR {pfet 160 0.15 32 2}
        MCS {pfet 320 0.35 32 1}
        MCR {pfet 320 0.35 32 1}
        MLD {nfet 120 3    8  2}
        MLO {nfet 120 3    8  2}
    }
    # MIM w and l
    variable mim {
        CLP {38.5 38.5}
        CLN {38.5 38.5}
    }
    # Poly resistors: w, total l and the number of equal parts in series. The
    # sense resistors are two strips joined at their foot, the load resistors one.
    variable poly {
        RLP {1.41 8  1}
        RLN {1.41 8  1}
        RSP {0.69 40 2}
        RSN {0.69 40 2}
        RSD {0.69 60 2}
        RRA {0.69 90 3}
        RRB {0.69 270 9}
    }
    # Level-shift dividers right of CLN, left to right. Neighbours are joined at the foot or
    # at the top in turn, starting at the foot.
    variable shift_strips {RSD RSD RRA RRA RRA RRB RRB RRB RRB RRB RRB RRB RRB RRB}
    # Resistor strips left to right, mirrored about the axis
    variable strips {RSP RSP RLP RLN RSN RSN}
    # Amplifier rows, each mirrored about the amplifier's own axis: part names left to right
    variable pair_row {MIS MIR MIR MIS}
    variable mirror_row {MLO MLD MLD MLO}

    # Spines at the left edge: net, left edge and width
    variable spines {
        VDD  0.0 2.0
        VSS  2.4 2.0
        VCM  4.8 0.6
        IBCM 5.8 0.6
        CMO  6.8 0.6
    }

    # One part with its lower left corner at x y
    proc device {name label x y} {
        lassign [mos_part $name] type w l nf
        gate_framed_mos $type $label [expr {$w / $nf}] $l $nf $x $y
    }

    proc spine {net} {
        variable spines
        set index [lsearch -exact $spines $net]
        list [lindex $spines [expr {$index + 1}]] [lindex $spines [expr {$index + 2}]]
    }

    # Metal2 track at y from a spine to x, with its via2
    proc spine_track {net y x {half 0.3}} {
        variable origin
        lassign [spine $net] left width
        set left [expr {$origin + $left}]
        area metal2 $left [expr {$y - $half}] $x [expr {$y + $half}]
        via via2 [expr {$left + 0.1}] [expr {$y - 0.25}] [expr {$left + $width - 0.1}] [expr {$y + 0.25}]
    }

    proc track {x1 x2 y {half 0.3}} {
        area metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    # Source and drain bars over the diffusion: lower and upper half
    proc bars {place} {
        set cy [dict get $place cy]
        set half [expr {[dict get $place w] / 2.0}]
        list [list [expr {$cy - $half + 0.1}] [expr {$cy - 0.2}]] [list [expr {$cy + 0.2}] [expr {$cy + $half - 0.1}]]
    }

    proc bar {place which} {
        lindex [bars $place] [expr {$which eq "upper"}]
    }

    # A metal2 bar from the left to the right part, with via1 on every strip of the net
    proc bar_paint {first last which} {
        lassign [bar $first $which] y1 y2
        area metal2 [expr {[dict get $first left] + 0.3}] $y1 [expr {[dict get $last right] - 0.3}] $y2
    }

    proc strip_vias {place nets net which} {
        lassign [bar $place $which] y1 y2
        set strips [dict get $place strips]
        foreach sx $strips strip_net $nets {
            if {$strip_net eq $net} {
                # The strip's own metal1 is narrower than the via, so it is widened,
                # except towards the gate frame beside the outer strips.
                set low [expr {$sx == [lindex $strips 0] ? $sx - 0.13 : $sx - 0.16}]
                set high [expr {$sx == [lindex $strips end] ? $sx + 0.13 : $sx + 0.16}]
                area metal1 $low [expr {$y1 + 0.07}] $high [expr {$y2 - 0.07}]
                area via1 [expr {$sx - 0.13}] [expr {$y1 + 0.1}] [expr {$sx + 0.13}] [expr {$y2 - 0.1}]
            }
        }
    }

    proc alternate {nf even odd} {
        set nets {}
        for {set i 0} {$i <= $nf} {incr i} { lappend nets [expr {$i % 2 ? $odd : $even}] }
        return $nets
    }

    # Metal3 strap at x from a bar to a track at y, via2 at both ends
    proc strap {place which x y {half 0.75}} {
        lassign [bar $place $which] y1 y2
        area metal3 [expr {$x - $half}] [expr {min($y1, $y - 0.3)}] [expr {$x + $half}] [expr {max($y2, $y + 0.3)}]
        via via2 [expr {$x - $half + 0.1}] [expr {$y1 + 0.1}] [expr {$x + $half - 0.1}] [expr {$y2 - 0.1}]
        via via2 [expr {$x - $half + 0.1}] [expr {$y - 0.2}] [expr {$x + $half - 0.1}] [expr {$y + 0.2}]
    }

    # Gate drops from both frame straps to a track at y, below or above the device
    proc gate_drops {place y} {
        foreach sx [dict get $place straps] {
            if {$y < [dict get $place cy]} {
                area metal1 [expr {$sx - 0.085}] $y [expr {$sx + 0.085}] [dict get $place frame_bottom]
            } else {
                area metal1 [expr {$sx - 0.085}] [dict get $place frame_top] [expr {$sx + 0.085}] $y
            }
            via via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}]
        }
    }

    # Ring taps along the top or bottom edge, metal1 to a track at y
    proc ring_taps {place edge y} {
        set ring_y [dict get $place ring_$edge]
        set strips [dict get $place strips]
        set span [expr {[lindex $strips end] - [lindex $strips 0]}]
        set count [expr {max(1, int($span / 3.0))}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {[lindex $strips 0] + ($i + 0.5) * $span / $count}]
            tap_pad $x $ring_y
            area metal1 [expr {$x - 0.115}] [expr {min($ring_y, $y)}] [expr {$x + 0.115}] [expr {max($ring_y, $y)}]
            via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }

    # Ring taps on the bottom edge tied by metal2 up to the device's own lower bar
    proc well_to_lower_bar {place} {
        set ring_y [dict get $place ring_bottom]
        set strips [dict get $place strips]
        set span [expr {[lindex $strips end] - [lindex $strips 0]}]
        set count [expr {max(1, int($span / 3.0))}]
        lassign [bar $place lower] l1 l2
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {[lindex $strips 0] + ($i + 0.5) * $span / $count}]
            tap_pad $x $ring_y
            via via1 [expr {$x - 0.13}] [expr {$ring_y - 0.31}] [expr {$x + 0.13}] [expr {$ring_y - 0.05}]
            area metal2 [expr {$x - 0.15}] [expr {$ring_y - 0.31}] [expr {$x + 0.15}] [expr {$l1 + 0.2}]
        }
    }

    # A row of parts mirrored about a vertical axis, gap apart; returns the
    # places in drawing order, left to right
    proc mirrored_row {names labels y gap axis} {
        set width [expr {-$gap}]
        foreach name $names { set width [expr {$width + [mos_width $name] + $gap}] }
        set cursor [expr {$axis - $width / 2.0}]
        set places {}
        foreach name $names label $labels {
            lappend places [device $name $label $cursor $y]
            set cursor [expr {$cursor + [mos_width $name] + $gap}]
        }
        return $places
    }

    proc draw {x y} {
        variable mim
        variable poly
        variable strips
        variable pair_row
        variable mirror_row
        variable spines
        variable origin $x

        # matched pairs are drawn as mirror images, so their sizes must agree
        foreach {left right} {CLP CLN} {
            if {[dict get $mim $left] ne [dict get $mim $right]} { error "$left and $right differ in size" }
        }
        foreach {left right} {RSP RSN RLP RLN} {
            if {[dict get $poly $left] ne [dict get $poly $right]} { error "$left and $right differ in size" }
        }
        lassign [dict get $mim CLP] cap_w cap_l
        set cap_width [expr {$cap_w + 1.86}]
        set cap_height [expr {$cap_l + 0.4}]

        # resistor strip widths and the axis
        set strip_width {}
        foreach name $strips {
            lassign [dict get $poly $name] w
            lappend strip_width [expr {$w + 1.3}]
        }
        set group_width [expr {[tcl::mathop::+ {*}$strip_width] + 0.8 * ([llength $strips] - 1)}]
        set cap_left [expr {$x + 10.0}]
        set cap_right [expr {$cap_left + $cap_width}]
        set group_left [expr {$cap_right + 3.8}]
        variable axis [expr {$group_left + $group_width / 2.0}]

        # MIM band on the VSS rail, and CMO alone above it, halfway to the VDD rail
        set vss_low [expr {$y + 0.9}]
        set band_base [expr {$y + 2.5}]
        set band_top [expr {$band_base + $cap_height}]
        set cmo_high_y [expr {$band_top + 1.45}]

        # Amplifier rows right of the band, from the VSS rail up: NMOS mirror, cascodes, PMOS
        # row. Each channel holds the tracks of the rows on both sides of it.
        set mirror_base [expr {$vss_low + 0.9}]
        set mirror_y [expr {$mirror_base + [mos_height MLD] + 1.0}]
        set cmo_y [expr {$mirror_y + 0.9}]
        set vss_gate_y [expr {$cmo_y + 0.9}]
        set cascode_base [expr {$vss_gate_y + 0.9}]
        set casr_y [expr {$cascode_base + [mos_height MCS] + 1.0}]
        set cass_y [expr {$casr_y + 0.9}]
        set pair_base [expr {$cass_y + 0.9}]

        # Top channel over the band and the PMOS row. VCM runs between REF and SENSE as far as
        # the pair, because the two inputs of the amplifier would otherwise share 90 um of edge.
        set vdd_rail [list [expr {$pair_base + [mos_height MT] + 0.6}] [expr {$pair_base + [mos_height MT] + 2.0}]]
        set ibcm_y [expr {[lindex $vdd_rail 1] + 0.8}]
        set ref_y [expr {$ibcm_y + 0.9}]
        set vcm_y [expr {$ref_y + 0.9}]
        set sense_y [expr {$vcm_y + 0.9}]
        if {$cmo_high_y + 0.9 > [lindex $vdd_rail 0]} { error "CMO does not fit under the VDD rail" }

        # MIM pair: bottom-plate via3 strips outboard, top plates towards the axis
        set clp [cap_mim_m3_1 CLP $cap_w $cap_l $cap_left $band_base 1]
        set cln [cap_mim_m3_1 CLN $cap_w $cap_l [expr {2 * $axis - $cap_right}] $band_base 0]
        foreach cap [list $clp $cln] {
            foreach side {0.1 0.75} {
                set sx [expr {[dict get $cap left] + $side * $cap_width}]
                if {$cap eq $cln} { set sx [expr {[dict get $cap right] - $side * $cap_width}] }
                area metal3 [expr {$sx - 3.0}] [expr {$vss_low - 0.5}] [expr {$sx + 3.0}] [expr {$band_base + 0.5}]
                via via2 [expr {$sx - 2.9}] [expr {$vss_low - 0.4}] [expr {$sx + 2.9}] [expr {$vss_low + 0.4}]
            }
        }

        # resistor strips, tops level a little under the MIMs' top
        set ring_top [expr {$band_top - 1.5}]
        set cursor $group_left
        pattern_check $strips
        foreach name $strips width $strip_width {
            lassign [dict get $poly $name] w l parts
            set part_l [expr {$l / double($parts)}]
            set count($name) [expr {[info exists count($name)] ? $count($name) + 1 : 0}]
            set label $name
            if {$parts > 1} { set label $name$count($name) }
            lappend strip($name) [res_high_po_sized $label $w $part_l $cursor [expr {$ring_top - $part_l - 5.46}]]
            set cursor [expr {$cursor + $width + 0.8}]
        }
        foreach name {RSP RSN RLP RLN} {
            if {[llength $strip($name)] != [lindex [dict get $poly $name] 2]} {
                error "$name: the strip pattern and its number of parts differ"
            }
        }
        # outer part first on both sides
        set strip(RSN) [lreverse $strip(RSN)]
        set strip(RLP) [lindex $strip(RLP) 0]
        set strip(RLN) [lindex $strip(RLN) 0]

        # sense chains: parts joined at the foot, outer top to SENSE, inner top to BB
        set join_y [expr {$ring_top + 0.5}]
        foreach side {P N} {
            lassign $strip(RS$side) outer inner
            set level [expr {[dict get $outer ring_bottom] - 0.4}]
            foreach unit [list $outer $inner] {
                set ux [dict get $unit cx]
                area metal1 [expr {$ux - 0.15}] [expr {$level - 0.15}] [expr {$ux + 0.15}] [dict get $unit terminal_bottom]
            }
            area metal1 [expr {min([dict get $outer cx], [dict get $inner cx]) - 0.15}] [expr {$level - 0.15}] \
                [expr {max([dict get $outer cx], [dict get $inner cx]) + 0.15}] [expr {$level + 0.15}]
            set ox [dict get $outer cx]
            area metal1 [expr {$ox - 0.15}] [dict get $outer terminal_top] [expr {$ox + 0.15}] $sense_y
            via via1 [expr {$ox - 0.13}] [expr {$sense_y - 0.13}] [expr {$ox + 0.13}] [expr {$sense_y + 0.13}]
            foreach unit [list $inner $strip(RL$side)] {
                set ux [dict get $unit cx]
                area metal1 [expr {$ux - 0.15}] [dict get $unit terminal_top] [expr {$ux + 0.15}] $join_y
                via via1 [expr {$ux - 0.13}] [expr {$join_y - 0.13}] [expr {$ux + 0.13}] [expr {$join_y + 0.13}]
            }
        }

        # centre tap below the load resistors, out on metal3 at the axis
        set level [expr {[dict get $strip(RLP) ring_bottom] - 0.4}]
        foreach unit [list $strip(RLP) $strip(RLN)] {
            set ux [dict get $unit cx]
            area metal1 [expr {$ux - 0.15}] [expr {$level - 0.15}] [expr {$ux + 0.15}] [dict get $unit terminal_bottom]
        }
        area metal1 [expr {[dict get $strip(RLP) cx] - 0.15}] [expr {$level - 0.15}] \
            [expr {[dict get $strip(RLN) cx] + 0.15}] [expr {$level + 0.15}]
        via via1 [expr {$axis - 0.13}] [expr {$level - 0.13}] [expr {$axis + 0.13}] [expr {$level + 0.13}]
        via via2 [expr {$axis - 0.15}] [expr {$level - 0.15}] [expr {$axis + 0.15}] [expr {$level + 0.15}]
        area metal3 [expr {$axis - 0.5}] $y [expr {$axis + 0.5}] [expr {$level + 0.3}]

        # resistor rings to the VSS rail, on the side away from the foot joins
        lassign $strip(RSP) outer inner
        foreach unit [list $outer $inner $strip(RLP)] partner [list $inner $outer {}] {
            set ux [dict get $unit cx]
            set toward [expr {$partner eq "" ? $axis : [dict get $partner cx]}]
            set side [expr {$ux < $toward ? -1 : 1}]
            foreach mirror {1 -1} {
                set half [expr {([dict get $unit right] - [dict get $unit left]) / 2.0 - 0.295}]
                set tx [expr {$axis + $mirror * ($ux + $side * $half - $axis)}]
                set ring_y [dict get $unit ring_bottom]
                tap_pad $tx $ring_y
                area metal1 [expr {$tx - 0.115}] $vss_low [expr {$tx + 0.115}] $ring_y
                via via1 [expr {$tx - 0.13}] [expr {$vss_low - 0.13}] [expr {$tx + 0.13}] [expr {$vss_low + 0.13}]
            }
        }

        # level-shift dividers: SENSE and VCM each to 3/4 of their level for the pair's inputs
        variable shift_strips
        set shift {}
        set cursor [expr {[dict get $cln right] + 1.5}]
        foreach name $shift_strips {
            lassign [dict get $poly $name] w l parts
            set part_l [expr {$l / double($parts)}]
            set count($name) [expr {[info exists count($name)] ? $count($name) + 1 : 0}]
            lappend shift [res_high_po_sized $name$count($name) $w $part_l $cursor [expr {$ring_top - $part_l - 5.46}]]
            set cursor [expr {$cursor + $w + 1.3 + 0.8}]
        }
        foreach name {RSD RRA RRB} {
            if {[llength [lsearch -all $shift_strips $name]] != [lindex [dict get $poly $name] 2]} {
                error "$name: the strip list and its number of parts differ"
            }
        }
        set foot [expr {[dict get [lindex $shift 0] ring_bottom] - 0.4}]
        set head [expr {$ring_top + 0.4}]
        set end [expr {[llength $shift] - 1}]
        for {set i 0} {$i < $end} {incr i} {
            # RSD's second part ends at VSS, so RRA starts a new chain with a foot join
            if {$i == 1} continue
            set a [lindex $shift $i]
            set b [lindex $shift [expr {$i + 1}]]
            set at_foot [expr {$i < 2 || ($i - 2) % 2 == 0}]
            set level [expr {$at_foot ? $foot : $head}]
            foreach unit [list $a $b] {
                set ux [dict get $unit cx]
                set terminal [dict get $unit [expr {$at_foot ? "terminal_bottom" : "terminal_top"}]]
                area metal1 [expr {$ux - 0.15}] [expr {min($terminal, $level) - 0.15}] [expr {$ux + 0.15}] [expr {max($terminal, $level) + 0.15}]
            }
            area metal1 [expr {[dict get $a cx] - 0.15}] [expr {$level - 0.15}] [expr {[dict get $b cx] + 0.15}] [expr {$level + 0.15}]
        }
        # ends: SENSE and VCM down from their tracks, VSS through the last parts' own rings
        foreach index {0 2} net_y [list $sense_y $vcm_y] {
            set ux [dict get [lindex $shift $index] cx]
            area metal1 [expr {$ux - 0.15}] [dict get [lindex $shift $index] terminal_top] [expr {$ux + 0.15}] $net_y
            via via1 [expr {$ux - 0.13}] [expr {$net_y - 0.13}] [expr {$ux + 0.13}] [expr {$net_y + 0.13}]
        }
        foreach index [list 1 $end] {
            set unit [lindex $shift $index]
            set ux [dict get $unit cx]
            tap_pad $ux [dict get $unit ring_top]
            area metal1 [expr {$ux - 0.15}] [dict get $unit terminal_top] [expr {$ux + 0.15}] [dict get $unit ring_top]
        }
        # REF: the foot join of RRA and RRB, up between them on metal2 and over the
        # channel's lower tracks on metal3
        set ref_x [expr {([dict get [lindex $shift 4] cx] + [dict get [lindex $shift 5] cx]) / 2.0}]
        via via1 [expr {$ref_x - 0.13}] [expr {$foot - 0.13}] [expr {$ref_x + 0.13}] [expr {$foot + 0.13}]
        area metal2 [expr {$ref_x - 0.15}] [expr {$foot - 0.16}] [expr {$ref_x + 0.15}] [expr {$band_top + 0.25}]
        via via2 [expr {$ref_x - 0.2}] [expr {$band_top - 0.2}] [expr {$ref_x + 0.2}] [expr {$band_top + 0.2}]
        area metal3 [expr {$ref_x - 0.25}] [expr {$band_top - 0.25}] [expr {$ref_x + 0.25}] [expr {$ref_y + 0.25}]
        via via2 [expr {$ref_x - 0.2}] [expr {$ref_y - 0.2}] [expr {$ref_x + 0.2}] [expr {$ref_y + 0.2}]
        # rings to the VSS rail, each on the side away from its foot join
        for {set i 0} {$i <= $end} {incr i} {
            set unit [lindex $shift $i]
            set side [expr {$i % 2 ? 1 : -1}]
            set tx [expr {[dict get $unit cx] + $side * 0.7}]
            set ring_y [dict get $unit ring_bottom]
            tap_pad $tx $ring_y
            area metal1 [expr {$tx - 0.115}] $vss_low [expr {$tx + 0.115}] $ring_y
            via via1 [expr {$tx - 0.13}] [expr {$vss_low - 0.13}] [expr {$tx + 0.13}] [expr {$vss_low + 0.13}]
        }

        # BBP and BBN: top plate tab, via3 to a metal3 landing beside the MIM, metal2 to the strips
        foreach {side cap net index} [list 1 $clp BBP 1 -1 $cln BBN 2] {
            set edge [expr {$side > 0 ? [dict get $cap right] : [dict get $cap left]}]
            set plate [expr {$side > 0 ? [dict get $cap plate_right] : [dict get $cap plate_left]}]
            set near [expr {$edge + $side * 1.5}]
            set far [expr {$edge + $side * 3.0}]
            set land_x [expr {($near + $far) / 2.0}]
            area metal4 [expr {min($plate - $side * 1.0, $far)}] [expr {$join_y - 1.5}] \
                [expr {max($plate - $side * 1.0, $far)}] [expr {$join_y + 0.5}]
            via via3 [expr {min($near, $far) + 0.2}] [expr {$join_y - 1.3}] [expr {max($near, $far) - 0.2}] [expr {$join_y + 0.3}]
            area metal3 [expr {min($near, $far)}] $y [expr {max($near, $far)}] [expr {$join_y + 0.5}]
            via via2 [expr {$land_x - 0.4}] [expr {$join_y - 0.2}] [expr {$land_x + 0.4}] [expr {$join_y + 0.2}]
            set rl [expr {$side > 0 ? [dict get $strip(RLP) cx] : [dict get $strip(RLN) cx]}]
            area metal2 [expr {min($land_x, $rl) - 0.4}] [expr {$join_y - 0.3}] [expr {max($land_x, $rl) + 0.4}] [expr {$join_y + 0.3}]
            port_pin $net $index signal bidirectional metal3 [expr {min($near, $far)}] $y [expr {max($near, $far)}] [expr {$y + 1.0}]
        }
        port_pin CT 8 signal bidirectional metal3 [expr {$axis - 0.5}] $y [expr {$axis + 0.5}] [expr {$y + 1.0}]

        # Amplifier's own axis: CMO's riser, then the PMOS row from MBD on the left
        set shift_right [dict get [lindex $shift end] right]
        set cmo_x [expr {$shift_right + 1.5}]
        set pair_width -0.6
        foreach name $pair_row { set pair_width [expr {$pair_width + [mos_width $name] + 0.6}] }
        set amp_axis [expr {$cmo_x + 2.0 + [mos_width MBD] + 0.6 + [mos_width MT] + 2.0 + $pair_width / 2.0}]

        # PMOS row: MBD and MT's first half left of the pair, the second half right of it.
        # The row faces the top channel, so VDD and the drains are on the upper bars.
        set pair [mirrored_row $pair_row {MIS0 MIR0 MIR1 MIS1} $pair_base 0.6 $amp_axis]
        set pair_left [dict get [lindex $pair 0] left]
        set pair_right [dict get [lindex $pair end] right]
        set mt0 [device MT MT0 [expr {$pair_left - 2.0 - [mos_width MT]}] $pair_base]
        set mt1 [device MT MT1 [expr {$pair_right + 2.0}] $pair_base]
        set mbd [device MBD MBD [expr {[dict get $mt0 left] - 0.6 - [mos_width MBD]}] $pair_base]
        area nwell [expr {[dict get $mbd left] - 0.18}] [expr {[dict get $mt0 bottom] - 0.18}] \
            [expr {[dict get $mt0 right] + 0.18}] [expr {[dict get $mt0 top] + 0.18}]
        area nwell [expr {$pair_left - 0.18}] [expr {[dict get $mt0 bottom] - 0.18}] \
            [expr {$pair_right + 0.18}] [expr {[dict get $mt0 top] + 0.18}]

        lassign [mos_part MT] - - - mt_nf
        lassign [mos_part MIS] - - - pair_nf
        set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
        bar_paint $mbd $mt0 upper
        bar_paint $mt1 $mt1 upper
        bar_paint $mbd $mbd lower
        bar_paint $mt0 $mt1 lower
        strip_vias $mbd {VDD IBCM VDD} VDD upper
        strip_vias $mbd {VDD IBCM VDD} IBCM lower
        foreach unit [list $mt0 $mt1] {
            strip_vias $unit [alternate $mt_nf VDD TAIL] VDD upper
            strip_vias $unit [alternate $mt_nf VDD TAIL] TAIL lower
            gate_drops $unit $ibcm_y
            ring_taps $unit top $vdd_y
            foreach fraction {0.25 0.75} {
                set sx [expr {[dict get $unit left] + $fraction * ([dict get $unit right] - [dict get $unit left])}]
                strap $unit upper $sx $vdd_y
            }
        }
        gate_drops $mbd $ibcm_y
        strap $mbd lower [dict get $mbd cx] $ibcm_y 0.5
        area metal2 [expr {[dict get $mbd left] - 0.5}] [lindex $vdd_rail 0] [expr {[dict get $mt1 right] - 0.3}] [lindex $vdd_rail 1]

        # pair: upper bars to the cascodes, sources on the tail bar, gates to SENSE and REF
        foreach unit $pair name $pair_row {
            set drain [expr {$name eq "MIS" ? "CASS" : "CASR"}]
            bar_paint $unit $unit upper
            strip_vias $unit [alternate $pair_nf TAIL $drain] $drain upper
            strip_vias $unit [alternate $pair_nf TAIL $drain] TAIL lower
            gate_drops $unit [expr {$name eq "MIS" ? $sense_y : $ref_y}]
            well_to_lower_bar $unit
            strap $unit upper [dict get $unit cx] [expr {$name eq "MIS" ? $cass_y : $casr_y}]
        }
        # the long tracks over the band are 0.3 um wide, to keep SENSE and CMO light
        track [expr {[dict get [lindex $strip(RSP) 0] cx] - 0.5}] $pair_right $sense_y 0.15
        spine_track VCM $vcm_y $pair_right 0.15
        track [expr {$ref_x - 0.3}] [dict get [lindex $pair 2] right] $ref_y
        spine_track IBCM $ibcm_y [expr {[dict get $mt1 right]}]
        lassign [spine VDD] vdd_left vdd_width
        area metal2 [expr {$x + $vdd_left}] [lindex $vdd_rail 0] [dict get $mbd left] [lindex $vdd_rail 1]
        via via2 [expr {$x + $vdd_left + 0.1}] [expr {[lindex $vdd_rail 0] + 0.1}] \
            [expr {$x + $vdd_left + $vdd_width - 0.1}] [expr {[lindex $vdd_rail 1] - 0.1}]

        # cascodes, each on its own well tied to its source
        set mcs [device MCS MCS [expr {$amp_axis - 1.0 - [mos_width MCS]}] $cascode_base]
        set mcr [device MCR MCR [expr {$amp_axis + 1.0}] $cascode_base]
        lassign [mos_part MCS] - - - cascode_nf
        # straps mirrored between the two, clear of the pair's and the mirror's straps
        foreach {unit source drain source_y drain_y upper lower} [list \
                $mcs CASS CMO $cass_y $cmo_y {0.2 0.6} {0.4 0.8} \
                $mcr CASR MIRROR $casr_y $mirror_y {0.8 0.4} {0.6 0.2}] {
            bar_paint $unit $unit lower
            bar_paint $unit $unit upper
            strip_vias $unit [alternate $cascode_nf $source $drain] $source upper
            strip_vias $unit [alternate $cascode_nf $source $drain] $drain lower
            gate_drops $unit $vss_gate_y
            ring_taps $unit top $source_y
            set left [dict get $unit left]
            set width [expr {[dict get $unit right] - $left}]
            foreach fraction $upper { strap $unit upper [expr {$left + $fraction * $width}] $source_y }
            foreach fraction $lower { strap $unit lower [expr {$left + $fraction * $width}] $drain_y }
        }
        track [expr {min([dict get [lindex $pair 0] cx], [dict get $mcs left]) - 0.8}] \
            [expr {[dict get [lindex $pair end] cx] + 0.8}] $cass_y
        track [expr {[dict get [lindex $pair 1] cx] - 0.8}] \
            [expr {max([dict get [lindex $pair 2] cx], [dict get $mcr right]) + 0.8}] $casr_y

        # NMOS mirror: drains above to CMO and MIRROR, sources and ring down to the VSS rail
        set mirror_parts [mirrored_row $mirror_row {MLO0 MLD0 MLD1 MLO1} $mirror_base 0.6 $amp_axis]
        lassign [mos_part MLD] - - - mirror_nf
        foreach unit $mirror_parts name $mirror_row {
            set drain [expr {$name eq "MLD" ? "MIRROR" : "CMO"}]
            bar_paint $unit $unit lower
            bar_paint $unit $unit upper
            strip_vias $unit [alternate $mirror_nf VSS $drain] $drain upper
            strip_vias $unit [alternate $mirror_nf VSS $drain] VSS lower
            gate_drops $unit $mirror_y
            ring_taps $unit bottom $vss_low
            set cx [dict get $unit cx]
            strap $unit upper [expr {$cx - 2.5}] [expr {$drain eq "CMO" ? $cmo_y : $mirror_y}]
            strap $unit lower [expr {$cx + 2.5}] $vss_low
        }
        set mirror_right [dict get [lindex $mirror_parts end] right]
        track [expr {min([dict get $mcs left], [dict get [lindex $mirror_parts 0] left])}] \
            [expr {max([dict get $mcr right], $mirror_right)}] $mirror_y

        # The cascode gates reach VSS through a metal3 riser down to the rail, right of
        # both rows, since the band leaves no room for a track from the spine.
        set vss_x [expr {max([dict get $mcr right], $mirror_right) + 1.0}]
        track [expr {[lindex [dict get $mcs straps] 0] - 0.3}] [expr {$vss_x + 0.3}] $vss_gate_y
        spine_track VSS $vss_low [expr {$vss_x + 0.3}]
        area metal3 [expr {$vss_x - 0.3}] [expr {$vss_low - 0.3}] [expr {$vss_x + 0.3}] [expr {$vss_gate_y + 0.3}]
        foreach level [list $vss_low $vss_gate_y] {
            via via2 [expr {$vss_x - 0.2}] [expr {$level - 0.2}] [expr {$vss_x + 0.2}] [expr {$level + 0.2}]
        }

        # CMO: from the mirror's channel up a metal3 riser left of the PMOS row to its
        # own track over the band, and on to the spine
        track [expr {$cmo_x - 0.3}] [expr {$mirror_right - 1.0}] $cmo_y
        spine_track CMO $cmo_high_y [expr {$cmo_x + 0.3}] 0.15
        area metal3 [expr {$cmo_x - 0.3}] [expr {$cmo_y - 0.3}] [expr {$cmo_x + 0.3}] [expr {$cmo_high_y + 0.3}]
        foreach level [list $cmo_y $cmo_high_y] {
            via via2 [expr {$cmo_x - 0.2}] [expr {$level - 0.2}] [expr {$cmo_x + 0.2}] [expr {$level + 0.2}]
        }

        # spines and their ports
        set index 2
        foreach {net use class} {VCM signal input VDD power bidirectional VSS ground bidirectional
                                 IBCM signal bidirectional CMO signal output} {
            lassign [spine $net] left width
            set high [dict get [list VCM $vcm_y VDD [lindex $vdd_rail 1] VSS $vss_low IBCM $ibcm_y CMO $cmo_high_y] $net]
            area metal3 [expr {$x + $left}] $y [expr {$x + $left + $width}] [expr {$high + 0.3}]
            port_pin $net [incr index] $use $class metal3 [expr {$x + $left}] $y [expr {$x + $left + $width}] [expr {$y + 1.0}]
        }
    }

    # The routing expects each side's strips as mirror images, the two parts of
    # a sense resistor next to each other and the load resistors on the axis
    proc pattern_check {strips} {
        set mirrored [lmap name [lreverse $strips] {string map {P N N P} $name}]
        if {$mirrored ne $strips} { error "strip pattern $strips is not mirrored about the axis" }
        set half [lrange $strips 0 [expr {[llength $strips] / 2 - 1}]]
        if {[lindex $half end] ne "RLP" || [string first "RSP RSP" $half] < 0} {
            error "strip pattern $strips: RLP must be next to the axis and RSP's parts together"
        }
    }

    proc cell {x y} { block_cell bb_load $x $y }
}

if {![info exists core_layout]} { block_write bb_load }
