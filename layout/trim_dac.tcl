# Trim DAC layout: magic -dnull -noconsole -rcfile sky130A.magicrc trim_dac.tcl
# Writes trim_dac.mag, its device cells and trim_dac.gds into the working folder.

source [file join [file dirname [info script]] devices.tcl]

namespace eval trim_dac {
    # Unit array, top row first. A digit is a unit of that bit, R a reference unit
    # feeding the sink diode, D a dummy. Every bit is point-symmetric about bit 0
    # in the centre.
    variable unit_pattern {
        {D D D D D D D D D D D D D D D}
        {D 5 4 5 3 5 4 5 4 5 3 5 4 5 D}
        {D 4 5 3 5 2 5 R 5 1 5 3 5 4 D}
        {D 4 5 2 5 4 5 0 5 4 5 2 5 4 D}
        {D 4 5 3 5 1 5 R 5 2 5 3 5 4 D}
        {D 5 4 5 3 5 4 5 4 5 3 5 4 5 D}
        {D D D D D D D D D D D D D D D}
    }

    # Sinks, bottom row first: P and N are 9-finger parts of MKP and MKN, M the
    # diode MND, D a dummy. With 7 parts each, no exact common centroid exists, so
    # the rows alternate and swap.
    variable sink_pattern {
        {D P N P N P N P D}
        {D N P N P N P N M D}
    }

    # Drain buses: the height of each bit's metal4 track above a unit's drain segment, and the
    # slot boundary where its metal3 strap joins the rows (boundary n lies left of slot column n,
    # the dummy column being 0). The tracks of bits 5 and 4 run the full row, so the short ones of
    # bits 3 to 1 lie between them. Bit 0 is one unit and has no bus.
    variable bus_levels {5 0.94 3 1.64 1 2.34 2 3.04 4 3.74}
    variable bus_straps {5 9 4 8 3 5 2 7 1 6}

    variable spines {VDD VSS IBDAC BBP BBN NB D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 DT5 DT4 DT3 DT2 DT1 DT0}

    # Instances are numbered from 0 in the order drawn
    proc next {name} {
        variable count
        if {![info exists count($name)]} { set count($name) 0 }
        expr {[incr count($name)] - 1}
    }

    # A unit slot: steering device to BBP, unit source, steering device to BBN
    proc slot {code} {
        switch -- $code {
            D {
                set unit MDU\[[next MDU]\]
                set left MDS\[[next MDS]\]
                set right MDS\[[next MDS]\]
                return [list \
                    [list pfet $left 4 0.15 1 {VDD VDD} VDD] \
                    [list pfet $unit 4 2 1 {VDD VDD} VDD] \
                    [list pfet $right 4 0.15 1 {VDD VDD} VDD]]
            }
            R {
                set index [next MR]
                set node R\[$index\]
                return [list \
                    [list pfet MRS\[$index\] 4 0.15 1 [list NB $node] VSS] \
                    [list pfet MR\[$index\] 4 2 1 [list VDD $node] IBDAC] \
                    [list pfet MDS\[[next MDS]\] 4 0.15 1 {VDD VDD} VDD]]
            }
            default {
                set index [next MU$code]
                # a name of its own, or the row would draw one segment across every unit of the bit
                set node U$code\[$index\]
                return [list \
                    [list pfet MSP$code\[$index\] 4 0.15 1 [list BBP $node] DB$code] \
                    [list pfet MU$code\[$index\] 4 2 1 [list VDD $node] IBDAC] \
                    [list pfet MSN$code\[$index\] 4 0.15 1 [list $node BBN] DT$code]]
            }
        }
    }

    proc sink {code} {
        switch -- $code {
            D { return [list nfet MDK\[[next MDK]\] 1 1 4 {VSS VSS VSS VSS VSS} VSS] }
            M { return [list nfet MND 1 1 4 {VSS NB VSS NB VSS} NB] }
            P - N {
                set net [expr {$code eq "P" ? "BBP" : "BBN"}]
                set strips {}
                for {set i 0} {$i <= 9} {incr i} { lappend strips [expr {$i % 2 ? $net : "VSS"}] }
                return [list nfet MK$code\[[next MK$code]\] 1 1 9 $strips NB]
            }
        }
    }

    # Draws the block into the edit cell, its lower edge at y and its first spine
    # centred 0.6 um right of x
    proc draw {x y} {
        variable unit_pattern
        variable sink_pattern
        variable spines
        variable count
        set ::spines $spines
        set ::origin_x $x
        # the unit bias line sits on the lowest gate track of each row, under a
        # VDD shield: a code edge on a steering gate track beside it kicks every
        # unit's gate, and the line recovers only through the mirror diode
        set ::quiet_gates {IBDAC}
        array unset count
        array unset ::drawn

        # rows, bottom up
        set rows {}
        foreach pattern $sink_pattern {
            lappend rows [lmap code $pattern {sink $code}]
        }
        set first_unit_row [llength $rows]
        foreach pattern [lreverse $unit_pattern] {
            set devices {}
            foreach code $pattern { lappend devices {*}[slot $code] }
            lappend rows $devices
        }
        set last_unit_row [expr {[llength $rows] - 1}]

        # mirror diode and bit drivers, PMOS halves then NMOS halves
        set top_row [list [list pfet MD 15 2 1 {VDD IBDAC} IBDAC]]
        set inverters_n {}
        set driver_widths {5 {8 4} 4 {4 2} 3 {2 1} 2 {2 1} 1 {2 1} 0 {2 1}}
        foreach bit {5 4 3 2 1 0} {
            lassign [dict get $driver_widths $bit] wp wn
            lappend top_row [list pfet MIP$bit $wp 0.15 1 [list VDD DB$bit] D$bit]
            lappend top_row [list pfet MBP$bit $wp 0.15 1 [list VDD DT$bit] DB$bit]
            lappend inverters_n [list nfet MIN$bit $wn 0.15 1 [list VSS DB$bit] D$bit]
            lappend inverters_n [list nfet MBN$bit $wn 0.15 1 [list VSS DT$bit] DB$bit]
        }
        lappend rows [concat $top_row $inverters_n]

        # BBP and BBN tracks get the same neighbours in every row: a supply track outside
        # each, and the units' own nodes (or the sink gate line) between them
        set unit_order {VDD BBP local BBN VDD}
        set sink_order {VSS BBP NB BBN VSS}

        # The unit rows stand at one pitch, that of the row needing the most room, so that
        # each bit's centre as drawn falls where the pattern puts it.
        set ::track_order $unit_order
        set pitch 0
        for {set index $first_unit_row} {$index <= $last_unit_row} {incr index} {
            set devices [lindex $rows $index]
            set above [expr {0.56 + 4 + 0.92 + 0.6 + ([gate_track_count $devices] - 1) * $::track_pitch + 0.5}]
            if {$index < $last_unit_row} {
                set above [expr {$above + [row_depth [lindex $rows [expr {$index + 1}]]]}]
            }
            set pitch [expr {max($pitch, $above)}]
        }

        set left [expr {$x + 0.6 + [llength $spines] * $::spine_pitch + 1.5}]
        set cursor $y
        set index 0
        set right $left
        foreach devices $rows {
            if {$index < $first_unit_row} {
                set ::track_order $sink_order
            } elseif {$index <= $last_unit_row} {
                set ::track_order $unit_order
            } else {
                set ::track_order {}
            }
            set base [expr {$cursor + [row_depth $devices]}]
            if {$index > $first_unit_row && $index <= $last_unit_row} {
                set base [expr {$unit_base + ($index - $first_unit_row) * $pitch}]
            } elseif {$index == $first_unit_row} {
                set unit_base $base
            }
            set placed [row $devices $left $base]
            set last_base $base
            if {$index == $first_unit_row} { set well_bottom [expr {$base - 0.5}] }
            if {$index == $last_unit_row} { set well_top [expr {[dict get $placed ring_top] + 0.5}] }
            set right [expr {max($right, [dict get $placed right])}]
            set cursor [expr {[dict get $placed top] + 0.5}]
            incr index
        }

        centroid_check
        drain_buses

        # one well across the unit rows and the tracks between them
        area nwell [expr {$left - 1.6}] $well_bottom [expr {$right + 0.5}] $well_top
        spines_draw $y $cursor

        # Each code spine steps onto metal4 just below the driver row, so that the long metal3
        # below is not joined to the inverter gates until metal4 is etched (antenna ratio).
        set gap_low [expr {$last_base - 1.6}]
        set gap_high [expr {$last_base - 0.6}]
        foreach net {D5 D4 D3 D2 D1 D0} {
            set sx [spine_x $net]
            set half [expr {$::spine_width / 2}]
            box values [grid [expr {$sx - $half}]] [grid $gap_low] [grid [expr {$sx + $half}]] [grid $gap_high]
            erase metal3
            area metal4 [expr {$sx - 0.23}] [expr {$gap_low - 0.5}] [expr {$sx + 0.23}] [expr {$gap_high + 0.5}]
            area via3 [expr {$sx - 0.17}] [expr {$gap_low - 0.44}] [expr {$sx + 0.17}] [expr {$gap_low - 0.1}]
            area via3 [expr {$sx - 0.17}] [expr {$gap_high + 0.1}] [expr {$sx + 0.17}] [expr {$gap_high + 0.44}]
        }

        set index 0
        foreach net {D5 D4 D3 D2 D1 D0} {
            pin $net [incr index] signal input $y
        }
        pin BBP [incr index] signal bidirectional $y
        pin BBN [incr index] signal bidirectional $y
        pin VDD [incr index] power bidirectional $y
        pin VSS [incr index] ground bidirectional $y
        pin IBDAC [incr index] signal bidirectional $y
        set ::quiet_gates {}
        set ::track_order {}
    }

    # Gate tracks that row gives a list of devices: one per gate net, and the supply's shield
    # beside a quiet gate
    proc gate_track_count {devices} {
        set nets [lsort -unique [lmap device $devices {lindex $device 6}]]
        set shield [supply [lindex $devices 0 0]]
        foreach net $nets {
            if {$net in $::quiet_gates && $shield ni $nets} { return [expr {[llength $nets] + 1}] }
        }
        llength $nets
    }

    # Every bit and the reference pair must share the array's centre, taken from the unit
    # sources as drawn (rows of different track counts differ in height)
    proc centroid_check {} {
        foreach name [array names ::drawn] {
            if {![regexp {^M(U[0-5]|R|DU)\[} $name -> code]} continue
            lassign $::drawn($name) x y
            lappend xs($code) $x
            lappend ys($code) $y
            lappend all_x $x
            lappend all_y $y
        }
        set centre_x [expr {[tcl::mathop::+ {*}$all_x] / double([llength $all_x])}]
        set centre_y [expr {[tcl::mathop::+ {*}$all_y] / double([llength $all_y])}]
        foreach code [array names xs] {
            if {$code eq "DU"} continue
            set cx [expr {[tcl::mathop::+ {*}$xs($code)] / double([llength $xs($code)])}]
            set cy [expr {[tcl::mathop::+ {*}$ys($code)] / double([llength $ys($code)])}]
            if {abs($cx - $centre_x) > 0.0025 || abs($cy - $centre_y) > 0.0025} {
                error [format "unit array: %s is centred %.3f, %.3f um off the array's centre" \
                    $code [expr {$cx - $centre_x}] [expr {$cy - $centre_y}]]
            }
        }
        set ::trim_dac_centroid [list $centre_x $centre_y [lsort [array names xs]]]
    }

    # A metal3 stub from each unit's drain segment up to its bit's metal4 track in that row, and
    # a metal3 strap per bit that joins the rows at a slot boundary. The boundaries lie between
    # two steering devices, clear of every drain segment.
    proc drain_buses {} {
        variable bus_levels
        variable bus_straps
        set columns {}
        foreach name [array names ::drawn] {
            if {![regexp {^M(U[0-5]|R|DU)\[} $name]} continue
            lassign $::drawn($name) x y
            lappend columns [format %.3f $x]
            # the stub stands over the unit's own drain strip, l / 2 + 0.145 right of its centre
            if {[regexp {^MU([1-5])\[} $name -> bit]} {
                set row [format %.3f $y]
                lappend units($bit,$row) [expr {$x + 1.145}]
                lappend rows($bit) $row
            }
        }
        set columns [lsort -real -unique $columns]

        foreach {bit level} $bus_levels {
            set boundary [dict get $bus_straps $bit]
            set strap_x [expr {([lindex $columns [expr {$boundary - 1}]] + [lindex $columns $boundary]) / 2.0}]
            set heights {}
            foreach row [lsort -real -unique $rows($bit)] {
                # a unit's drain segment lies 0.88 um below its centre
                set drain_y [expr {$row - 0.88}]
                set track_y [expr {$drain_y + $level}]
                lappend heights $track_y
                set xs [concat $units($bit,$row) $strap_x]
                area metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$track_y - 0.18}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$track_y + 0.18}]
                # Each stub reaches down over the BBP track too, so that it loads BBP as it loads BBN.
                foreach x $units($bit,$row) {
                    area metal3 [expr {$x - 0.2}] [expr {$drain_y - 0.7}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
                    square via2 $x $drain_y 0.3
                    square via3 $x $track_y 0.34
                }
                square via3 $strap_x $track_y 0.34
            }
            set low [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
            area metal3 [expr {$strap_x - 0.2}] $low [expr {$strap_x + 0.2}] $high
            box values [grid [expr {$strap_x - 0.2}]] [grid [expr {($low + $high) / 2.0 - 0.2}]] \
                [grid [expr {$strap_x + 0.2}]] [grid [expr {($low + $high) / 2.0 + 0.2}]]
            label U$bit c metal3
        }
    }

    proc cell {x y} { block_cell trim_dac $x $y }
}

if {![info exists core_layout]} { block_write trim_dac }
