# Core layout: magic -dnull -noconsole -rcfile sky130A.magicrc core.tcl
# Writes core.mag, the three block cells and core.gds into the working folder.

set core_layout 1
set layout_dir [file dirname [info script]]
source [file join $layout_dir devices.tcl]
foreach block {trim_dac mixer bb_load} {
    set script [file join $layout_dir $block.tcl]
    if {[file exists $script]} { source $script }
}

namespace eval core {
    # Floorplan: lower left corner of each block's bounding box, in um. The
    # mixer and the trim DAC stand on the bottom channel, and bb_load lies
    # across both, with its BBP/BBN axis over the mixer's.
    variable floorplan {
        mixer    {0 7.5}
        trim_dac {127.3 7.5}
        bb_load  {2.72 145.14}
    }

    # Bottom channel: VSS and VDD rails on metal4 under both blocks, and the
    # level where metal4 jumpers step back down to metal3
    variable vss_rail {2.1 3.6}
    variable vdd_rail {4.2 5.7}
    variable step_down 6.4

    # Top channel, heights above the mixer's top edge: bb_load's left spines
    # step onto metal4 one level each (VCM lowest), and BBN, BBP and CT run
    # from the right at their own levels
    variable levels {VCM 0.6 VDD 1.8 VSS 3.0 IBCM 4.2 CMO 5.4 BBN 1.2 BBP 2.7 CT 4.2}
    # bb_load's supply and bias strips over the mixer's left edge, clear of
    # the mixer's own bias jumpers and of its capacitors' metal4
    variable strips {VDD {9.2 10.2} VSS {10.8 11.8} IBCM {12.4 13.0} CMO {13.6 14.2}}
    # RF comes down the gap on metal5, and CT beside it on metal3
    variable rf_x 123.7
    variable ct_x {125.5 126.1}
    # top of the mixer's VCM spine, where bb_load's VCM lands
    variable mixer_spine_tops {VCM 127.04}

    variable ports {
        mixer    {RF LOP LON BBP BBN VBN VBP VCM VDD VSS IBMIX}
        trim_dac {D5 D4 D3 D2 D1 D0 BBP BBN VDD VSS IBDAC}
        bb_load  {BBP BBN VCM VDD VSS IBCM CMO CT}
    }

    # Label box of a block's port, in core coordinates
    proc port_box {block net} {
        variable floorplan
        variable bbox
        load $block -silent
        # findlabel needs a box in the cell
        select top cell
        set outline [box values]
        findlabel $net
        # a label that is not found leaves the box on the cell's outline
        if {[box values] eq $outline} { error "no port $net in $block" }
        lassign [box values] x1 y1 x2 y2
        lassign [dict get $floorplan $block] px py
        lassign $bbox($block) bx by
        list [expr {$px + $x1 / 200.0 - $bx}] [expr {$py + $y1 / 200.0 - $by}] \
             [expr {$px + $x2 / 200.0 - $bx}] [expr {$py + $y2 / 200.0 - $by}]
    }
    # Single via3 centred on a narrow metal3 line
    proc via3_at {x y} {
        area via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        area metal4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    }

    proc centre {box} { expr {([lindex $box 0] + [lindex $box 2]) / 2.0} }

    proc draw {} {
        variable floorplan
        variable ports
        variable bbox
        variable vss_rail
        variable vdd_rail
        variable step_down
        variable levels
        variable strips
        variable rf_x
        variable ct_x
        set blocks [lmap block [dict keys $floorplan] {
            if {![namespace exists ::$block]} continue
            set block
        }]

        # blocks, each drawn into its own cell, and their port boxes
        foreach block $blocks {
            ${block}::cell 0 0
            select top cell
            set bbox($block) [lmap value [box values] {expr {$value / 200.0}}]
        }
        foreach block $blocks {
            foreach net [dict get $ports $block] {
                set port($block,$net) [port_box $block $net]
            }
        }

        load core -silent
        select top cell
        select area
        delete
        foreach block $blocks {
            lassign [dict get $floorplan $block] px py
            box values [grid $px] [grid $py] [grid $px] [grid $py]
            getcell $block
            identify x$block
        }

        lassign [dict get $floorplan mixer] mixer_x mixer_y
        set mixer_top [expr {$mixer_y + [lindex $bbox(mixer) 3] - [lindex $bbox(mixer) 1]}]
        set step_low [expr {$step_down - 0.06}]
        set step_high [expr {$step_down + 0.4}]
        set rail(VDD) $vdd_rail
        set rail(VSS) $vss_rail

        # mixer supplies down to the rails and the bottom edge
        foreach net {VDD VSS} {
            lassign $port(mixer,$net) x1 - x2 -
            area metal3 $x1 0 $x2 [expr {$mixer_y + 0.5}]
            via via3 [expr {$x1 + 0.1}] [expr {[lindex $rail($net) 0] + 0.1}] \
                [expr {$x2 - 0.1}] [expr {[lindex $rail($net) 1] - 0.1}]
        }

        # mixer bias spines over the mixer's own bottom VSS rail on metal4, then down on metal3
        foreach net {VCM VBN VBP IBMIX} {
            lassign $port(mixer,$net) x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            via3_at $x [expr {$y1 + 0.5}]
            area metal4 [expr {$x - 0.2}] $step_low [expr {$x + 0.2}] [expr {$y1 + 0.5}]
            via3_at $x [expr {$step_down + 0.17}]
            area metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $step_high
        }

        # trim DAC spines: supplies to the rails, the other ports to the bottom edge
        foreach net {VDD VSS IBDAC BBP BBN D5 D4 D3 D2 D1 D0} {
            lassign $port(trim_dac,$net) x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            if {$net in {VDD VSS}} {
                area metal3 $x1 [lindex $rail($net) 0] $x2 [expr {$y1 + 0.5}]
                area via3 [expr {$x - 0.17}] [expr {[lindex $rail($net) 0] + 0.2}] \
                    [expr {$x + 0.17}] [expr {[lindex $rail($net) 1] - 0.2}]
            } else {
                area metal3 $x1 0 $x2 [expr {$y1 + 0.5}]
            }
        }

        # rails from the mixer's spines to the trim DAC's
        foreach net {VDD VSS} {
            area metal4 [lindex $port(mixer,$net) 0] [lindex $rail($net) 0] \
                [expr {[lindex $port(trim_dac,$net) 2] + 0.1}] [lindex $rail($net) 1]
        }

        # RF down the gap on metal5, back to metal4 at the bottom edge
        lassign $port(mixer,RF) - rf_y1 - rf_y2
        set rf_y [expr {($rf_y1 + $rf_y2) / 2.0}]
        area metal4 [expr {[lindex $port(mixer,RF) 0]}] $rf_y1 [expr {$rf_x + 0.8}] $rf_y2
        via via4 [expr {$rf_x - 0.6}] [expr {$rf_y - 0.6}] [expr {$rf_x + 0.6}] [expr {$rf_y + 0.6}]
        area metal5 [expr {$rf_x - 0.8}] 0 [expr {$rf_x + 0.8}] [expr {$rf_y + 0.8}]
        via via4 [expr {$rf_x - 0.6}] 0.2 [expr {$rf_x + 0.6}] 1.4
        area metal4 [expr {$rf_x - 0.8}] 0 [expr {$rf_x + 0.8}] 1.6

        if {[info exists port(bb_load,VDD)]} {
            # bb_load's left spines: down to their levels, along on metal4 to
            # their strips, down over the mixer's left edge and onto the rails
            # or to the bottom edge. VCM lands on the mixer's VCM spine instead.
            foreach net {VCM VDD VSS IBCM CMO} {
                lassign $port(bb_load,$net) x1 y1 x2 y2
                set level [expr {$mixer_top + [dict get $levels $net]}]
                area metal3 $x1 $level $x2 [expr {$y1 + 0.5}]
                area via3 [expr {$x1 + 0.13}] [expr {$level + 0.13}] [expr {$x2 - 0.13}] [expr {$level + 0.47}]
                if {$net eq "VCM"} {
                    lassign $port(mixer,VCM) mx1 - mx2 -
                    set spine_top [expr {$mixer_y + [dict get $::core::mixer_spine_tops VCM]}]
                    area metal4 [expr {$mx1 + 0.05}] $level $x2 [expr {$level + 0.6}]
                    area metal4 [expr {$mx1 + 0.05}] [expr {$spine_top - 0.6}] [expr {$mx2 - 0.05}] [expr {$level + 0.6}]
                    area via3 [expr {$mx1 + 0.13}] [expr {$spine_top - 0.49}] [expr {$mx2 - 0.13}] [expr {$spine_top - 0.15}]
                    continue
                }
                lassign [dict get $strips $net] sx1 sx2
                area metal4 $x1 $level $sx2 [expr {$level + 0.6}]
                area metal4 $sx1 $step_low $sx2 [expr {$level + 0.6}]
                area via3 [expr {$sx1 + 0.13}] $step_down [expr {$sx2 - 0.13}] [expr {$step_down + 0.34}]
                if {$net in {VDD VSS}} {
                    area metal3 $sx1 [lindex $rail($net) 0] $sx2 $step_high
                    via via3 [expr {$sx1 + 0.1}] [expr {[lindex $rail($net) 0] + 0.1}] \
                        [expr {$sx2 - 0.1}] [expr {[lindex $rail($net) 1] - 0.1}]
                } else {
                    area metal3 $sx1 0 $sx2 $step_high
                    set port(core,$net) [list $sx1 0 $sx2 1]
                }
            }

            # BBP and BBN: metal3 risers from the mixer's bars into bb_load,
            # and two metal4 lines of one length from the trim DAC's spines,
            # each crossing the other's riser once
            foreach net {BBP BBN} {
                lassign $port(bb_load,$net) x1 y1 x2 y2
                lassign $port(mixer,$net) mx1 - mx2 -
                if {$x1 < $mx1 || $x2 > $mx2} { error "$net of bb_load is off the mixer's $net bar" }
                area metal3 $x1 [expr {$mixer_top - 0.5}] $x2 [expr {$y1 + 0.5}]
                set riser($net) [list $x1 $x2]
            }
            set line_left [lindex $riser(BBP) 0]
            set line_right [expr {[lindex $port(trim_dac,BBN) 2] + 0.1}]

            # The mixer is taller than the trim DAC, so the DAC's BBP and BBN spines
            # go on up to the upper line, both to the same height.
            set dac_top [expr {[lindex [dict get $floorplan trim_dac] 1] + [lindex $bbox(trim_dac) 3] - [lindex $bbox(trim_dac) 1]}]
            set riser_top [expr {$mixer_top + max([dict get $levels BBP], [dict get $levels BBN]) + 0.6}]
            if {$riser_top > $dac_top} {
                foreach net {BBP BBN} {
                    lassign $port(trim_dac,$net) x1 - x2 -
                    area metal3 $x1 [expr {$dac_top - 1.0}] $x2 $riser_top
                }
            }
            foreach net {BBP BBN} {
                set level [expr {$mixer_top + [dict get $levels $net]}]
                area metal4 $line_left $level $line_right [expr {$level + 0.6}]
                lassign $riser($net) x1 x2
                area via3 [expr {$x1 + 0.13}] [expr {$level + 0.13}] [expr {$x2 - 0.13}] [expr {$level + 0.47}]
                via3_at [centre $port(trim_dac,$net)] [expr {$level + 0.3}]
            }

            # CT: down to its level, right on metal4 and down the gap on metal3
            lassign $port(bb_load,CT) x1 y1 x2 y2
            set level [expr {$mixer_top + [dict get $levels CT]}]
            area metal3 $x1 $level $x2 [expr {$y1 + 0.5}]
            area via3 [expr {$x1 + 0.13}] [expr {$level + 0.13}] [expr {$x2 - 0.13}] [expr {$level + 0.47}]
            lassign $ct_x cx1 cx2
            area metal4 $x1 $level $cx2 [expr {$level + 0.6}]
            area via3 [expr {$cx1 + 0.13}] [expr {$level + 0.13}] [expr {$cx2 - 0.13}] [expr {$level + 0.47}]
            area metal3 $cx1 0 $cx2 [expr {$level + 0.6}]
            set port(core,CT) [list $cx1 0 $cx2 1]
        }

        # ports, in the schematic's order, on the bottom edge but for LOP and LON
        set index 0
        foreach {net use class} {
            RF signal input LOP signal input LON signal input BBP signal bidirectional BBN signal bidirectional
            D5 signal input D4 signal input D3 signal input D2 signal input D1 signal input D0 signal input
            VCM signal input VBN signal input VBP signal input VDD power bidirectional VSS ground bidirectional
            IBMIX signal bidirectional IBCM signal bidirectional IBDAC signal bidirectional
            CMO signal output CT signal bidirectional
        } {
            incr index
            switch -- $net {
                RF { port_pin RF $index $use $class metal4 [expr {$rf_x - 0.8}] 0 [expr {$rf_x + 0.8}] 1 }
                LOP - LON {
                    lassign $port(mixer,$net) x1 y1 x2 y2
                    port_pin $net $index $use $class metal5 $x1 $y1 $x2 $y2
                }
                VCM - VBN - VBP - IBMIX {
                    set x [centre $port(mixer,$net)]
                    port_pin $net $index $use $class metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1
                }
                VDD - VSS {
                    lassign $port(mixer,$net) x1 - x2 -
                    port_pin $net $index $use $class metal3 $x1 0 $x2 1
                }
                IBCM - CMO - CT {
                    if {![info exists port(core,$net)]} continue
                    port_pin $net $index $use $class metal3 {*}$port(core,$net)
                }
                default {
                    lassign $port(trim_dac,$net) x1 - x2 -
                    port_pin $net $index $use $class metal3 $x1 0 $x2 1
                }
            }
        }
    }
}

units internal
snap internal
core::draw
top_write core
