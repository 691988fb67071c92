# Core pair layout: magic -dnull -noconsole -rcfile sky130A.magicrc core_pair.tcl
# Run where core.mag was written (make layout); writes core_pair.mag and core_pair.gds.

source [file join [file dirname [info script]] devices.tcl]

namespace eval pair {
    # LO channel between the two cores' left edges, in um: a 3 um margin to each
    # core, then P (near its core) and N lines on 2 um metal5 at a 4 um pitch, and
    # 6 um between the two N lines at the centre
    variable margin 3.0
    variable width 2.0
    variable pitch 4.0
    variable centre_gap 6.0
    variable channel [expr {2 * ($margin + $width + $pitch) + $centre_gap}]

    # core pins named per path in the pair
    variable lo_names {xi {LOP LOIP LON LOIN} xq {LOP LOQP LON LOQN}}

    proc draw {} {
        variable margin
        variable width
        variable pitch
        variable channel
        variable lo_names

        load core -silent
        select top cell
        lassign [lmap value [box values] {expr {$value / 200.0}}] cx1 cy1 cx2 cy2
        set core_width [expr {$cx2 - $cx1}]
        set core_top [expr {$cy2 - $cy1}]
        foreach net {LOP LON} {
            findlabel $net
            lassign [lmap value [box values] {expr {$value / 200.0}}] - y1 - y2
            if {[lindex [box values] 0] != [expr {round($cx1 * 200)}]} { error "$net is not on the core's left edge" }
            set lo_y($net) [list [expr {$y1 - $cy1}] [expr {$y2 - $cy1}]]
        }

        load core_pair -silent
        select top cell
        select area
        delete

        # Q on the left, mirrored so that its LO pins face I's across the channel
        set left_of(xq) 0.0
        set left_of(xi) [expr {$core_width + $channel}]
        foreach instance {xq xi} {
            box values [grid [expr {$left_of($instance) - $cx1}]] [grid [expr {-$cy1}]] \
                [grid [expr {$left_of($instance) - $cx1}]] [grid [expr {-$cy1}]]
            getcell core
            identify $instance
            if {$instance eq "xq"} { sideways }
            select cell $instance
            lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 - -
            move [grid [expr {$left_of($instance) - $x1}]] [grid [expr {-$y1}]]
        }

        # LO lines: a stub from each pin into the channel, then up to the top edge.
        # N's stub is the lower one and runs further out, so the lines never cross.
        set edge(xq) $core_width
        set edge(xi) [expr {$core_width + $channel}]
        set side(xq) 1
        set side(xi) -1
        set index 0
        foreach instance {xi xq} {
            foreach {net top_net} [dict get $lo_names $instance] {
                set slot [expr {$net eq "LOP" ? 0 : 1}]
                set near [expr {$edge($instance) + $side($instance) * ($margin + $slot * $pitch)}]
                set far [expr {$near + $side($instance) * $width}]
                lassign $lo_y($net) y1 y2
                area metal5 [expr {min($edge($instance), $far)}] $y1 [expr {max($edge($instance), $far)}] $y2
                area metal5 [expr {min($near, $far)}] $y1 [expr {max($near, $far)}] $core_top
                incr index
                port_pin $top_net $index signal input metal5 [expr {min($near, $far)}] [expr {$core_top - 1.0}] \
                    [expr {max($near, $far)}] $core_top
            }
        }
    }
}

units internal
snap internal
pair::draw
top_write core_pair 0
