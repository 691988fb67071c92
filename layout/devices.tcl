# Placing, wiring and port procedures shared by the drawn blocks

# Coordinates are in um here and in Magic's internal 5 nm grid inside
proc grid {um} { expr {int(round($um * 200))} }

proc area {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    area $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Devices
# Each device is drawn by the kit's generator with its own guard ring and a gate
# contact on top only, which leaves the source and drain strips free below the
# gates. The generator centres the cell on its ring, and the ring's inner
# geometry follows from w, l and nf: strips at a pitch of l + 0.29, the
# diffusion 0.56 above the ring's lower edge, 0.92 (pfet) or 0.87 (nfet) of
# contact and ring above it. These offsets were read from the generator's
# cells; LVS fails if a kit update moves them. mos returns the strips (left to
# right), the gates and the ring's outline.
proc mos {type name w l nf x y} {
    set top [expr {$type eq "pfet" ? 0.92 : 0.87}]
    set pitch [expr {$l + 0.29}]
    set halfwidth [expr {$nf / 2.0 * $pitch + 0.655}]
    set height [expr {0.56 + $w + $top}]
    set cx [expr {$x + $halfwidth}]
    set cy [expr {$y + $height / 2.0}]

    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf botc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $cx] - ($x2 - $x1) / 2}] [expr {[grid $cy] - ($y2 - $y1) / 2}]
    select clear

    set ::drawn($name) [list $cx $cy]
    set bottom [expr {$y + 0.56}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create strips $strips gates $gates bottom $bottom \
        padlevel [expr {$bottom + $w + 0.25}] \
        left $x right [expr {$x + 2 * $halfwidth}] top [expr {$y + $height}]]
}

proc pfet {name w l nf x y} { mos pfet $name $w $l $nf $x $y }
proc nfet {name w l nf x y} { mos nfet $name $w $l $nf $x $y }

# Wiring
# Every global net has a metal3 spine at the left of the block. Each row of
# devices has metal2 tracks, gate nets above it and source and drain nets over
# or below it, and a metal1 drop runs from each terminal to its track. A net
# with no spine (a unit's drain) gets a short segment on the first track.
set track_pitch 0.5
# Gate nets that are bias lines: each gets a shielded track (see row)
set quiet_gates {}
# Source and drain track order of a row, if a block sets one (see source_drain_tracks)
set track_order {}
set track_width 0.3
set spine_pitch 0.8
set spine_width 0.4

proc spine_x {net} {
    global spines origin_x spine_pitch
    set index [lsearch -exact $spines $net]
    if {$index < 0} { error "no spine for net $net" }
    expr {$origin_x + 0.6 + $index * $spine_pitch}
}

proc drop {x from to} {
    # metal1 from a terminal to a via1 on the track at height to
    set reach [expr {$to > $from ? $to + 0.16 : $to - 0.16}]
    area metal1 [expr {$x - 0.13}] [expr {min($from, $reach)}] [expr {$x + 0.13}] [expr {max($from, $reach)}]
    square via1 $x $to 0.26
}

proc track {net y xs} {
    global spines track_width
    set half [expr {$track_width / 2.0}]
    set xs [lsort -real $xs]
    if {[lsearch -exact $spines $net] >= 0} {
        set x [spine_x $net]
        area metal2 [expr {$x - 0.3}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
        square via2 $x $y 0.3
    } else {
        area metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
    }
}

# Source and drain tracks of a row, local nets first: {local NET ...} or {NET ...}.
# They run over the devices where the shortest strip has room for all of them,
# since a via can land anywhere on a strip, and in a band below the row if not.
proc source_drain_tracks {devices} {
    global spines track_pitch
    set nets {}
    set shortest 1e9
    foreach device $devices {
        lappend nets [supply [lindex $device 0]] {*}[lindex $device 5]
        set shortest [expr {min($shortest, [lindex $device 2])}]
    }
    set locals {}
    set globals {}
    foreach net [lsort -unique $nets] {
        if {[lsearch -exact $spines $net] < 0} { set locals local } else { lappend globals $net }
    }
    set tracks [concat $locals $globals]

    # A block may set ::track_order to place the nets it names in that order, first and a net
    # named twice getting a second track as a shield; the rest follow as before.
    if {[llength $::track_order]} {
        set ordered {}
        foreach net $::track_order {
            if {$net in $tracks} { lappend ordered $net }
        }
        foreach net $tracks {
            if {$net ni $ordered} { lappend ordered $net }
        }
        set tracks $ordered
    }
    set over [expr {0.3 + ([llength $tracks] - 1) * $track_pitch + 0.16 <= $shortest}]
    list $over $tracks
}

# Room a row needs below its rings
proc row_depth {devices} {
    global track_pitch
    lassign [source_drain_tracks $devices] over tracks
    if {$over} { return 0.5 }
    expr {0.6 + ([llength $tracks] - 1) * $track_pitch + 0.5}
}

proc supply {type} { expr {$type eq "pfet" ? "VDD" : "VSS"} }

# A row is a list of {type name w l nf strip_nets gate_net}, placed left to
# right from x with the rings' lower edges at y. Each run of one type is a
# segment, with its rings joined by a strip of local interconnect along their
# lower edge and tied to its supply at the segment's left end; a pfet segment
# gets its own n-well. Returns the row's extent, with the height reached by
# its gate tracks.
proc row {devices x y} {
    global spines track_pitch
    set terminals {}
    set gate_terminals {}
    set top $y
    set cursor $x
    set segments {}
    set type_before ""
    foreach device $devices {
        lassign $device type name w l nf nets gate
        if {$type ne $type_before} {
            if {$type_before ne ""} {
                lappend segments [list $type_before $segment_left [expr {$cursor - 0.4}] $segment_top]
                set cursor [expr {$cursor + 2.6}]
            }
            set segment_left $cursor
            set segment_top $y
            set type_before $type
        }
        set place [$type $name $w $l $nf $cursor $y]
        foreach sx [dict get $place strips] net $nets {
            lappend terminals [list $net $sx [dict get $place bottom]]
        }
        foreach gx [dict get $place gates] {
            lappend gate_terminals [list $gate $gx [dict get $place padlevel]]
        }
        set top [expr {max($top, [dict get $place top])}]
        set segment_top [expr {max($segment_top, [dict get $place top])}]
        set cursor [expr {[dict get $place right] + 0.4}]
    }
    lappend segments [list $type_before $segment_left [expr {$cursor - 0.4}] $segment_top]
    set right [expr {$cursor - 0.4}]

    # ring ties and wells
    foreach segment $segments {
        lassign $segment type left end ring_top
        area locali [expr {$left - 1.2}] $y $end [expr {$y + 0.17}]
        area locali [expr {$left - 1.2}] [expr {$y - 0.115}] [expr {$left - 0.6}] [expr {$y + 0.17}]
        square mcon [expr {$left - 0.9}] [expr {$y + 0.03}] 0.17
        area metal1 [expr {$left - 1.03}] [expr {$y - 0.115}] [expr {$left - 0.77}] [expr {$y + 0.18}]
        lappend terminals [list [supply $type] [expr {$left - 0.9}] [expr {$y + 0.03}]]
        if {$type eq "pfet"} {
            area nwell [expr {$left - 1.6}] [expr {$y - 0.5}] [expr {$end + 0.5}] [expr {$ring_top + 0.5}]
        }
    }

    # source and drain tracks
    lassign [source_drain_tracks $devices] over tracks
    if {$over} {
        set level_y [expr {$y + 0.56 + 0.3}]
        set step $track_pitch
    } else {
        set level_y [expr {$y - 0.6}]
        set step [expr {-$track_pitch}]
    }
    set shields {}
    foreach net $tracks {
        if {[info exists level($net)]} {
            lappend shields $net $level_y
        } else {
            set level($net) $level_y
        }
        set level_y [expr {$level_y + $step}]
    }
    foreach terminal $terminals {
        lassign $terminal net tx ty
        if {[lsearch -exact $spines $net] < 0} {
            set ly $level(local)
        } else {
            set ly $level($net)
        }
        drop $tx $ty $ly
        lappend xs($net) $tx
        set track_level($net) $ly
    }
    foreach net [array names xs] {
        track $net $track_level($net) $xs($net)
    }
    foreach {net shield_y} $shields {
        if {[info exists xs($net)]} { track $net $shield_y $xs($net) }
    }

    # gate tracks; a quiet gate (a bias line) takes the lowest track, with a
    # track of the row's supply above it as a shield from the switching gates
    set gate_level [expr {$top + 0.6}]
    set gate_nets [lsort -unique [lmap terminal $gate_terminals {lindex $terminal 0}]]
    set quiet {}
    foreach net $gate_nets {
        if {[lsearch -exact $::quiet_gates $net] >= 0} { lappend quiet $net }
    }
    if {[llength $quiet]} {
        set shield [supply [lindex $devices 0 0]]
        set others [lmap net $gate_nets {
            if {$net in $quiet || $net eq $shield} continue
            set net
        }]
        set gate_nets [concat $quiet [list $shield] $others]
    }
    foreach net $gate_nets {
        set glevel($net) $gate_level
        set gate_level [expr {$gate_level + $track_pitch}]
    }
    if {[llength $quiet]} {
        set span {}
        foreach terminal $gate_terminals {
            if {[lindex $terminal 0] in $quiet} { lappend span [lindex $terminal 1] }
        }
        foreach terminal $gate_terminals {
            if {[lindex $terminal 0] eq $shield} { lappend span [lindex $terminal 1] }
        }
        track $shield $glevel($shield) $span
    }
    foreach terminal $gate_terminals {
        lassign $terminal net tx ty
        drop $tx $ty $glevel($net)
        lappend gxs($net) $tx
    }
    foreach net $gate_nets {
        if {[info exists gxs($net)]} { track $net $glevel($net) $gxs($net) }
    }

    return [dict create right $right top [expr {$gate_level - $track_pitch}] ring_top $top]
}

proc spines_draw {bottom top} {
    global spines spine_width
    foreach net $spines {
        set x [spine_x $net]
        area metal3 [expr {$x - $spine_width / 2}] $bottom [expr {$x + $spine_width / 2}] $top
    }
}

# Ports on the spines' lower ends
proc pin {net index use class bottom} {
    global spine_width
    set x [spine_x $net]
    area metal3 [expr {$x - $spine_width / 2}] $bottom [expr {$x + $spine_width / 2}] [expr {$bottom + 1}]
    label $net c metal3
    port make $index
    port use $use
    port class $class
}

# Interleaved MOS
# Under l = 0.26 with more than one finger the generator puts the gate
# contacts on alternate sides, the leftmost finger's below. The strips then sit
# at a pitch of max(l + 0.29, 0.48), the ring's contacts 0.57 out from the
# outer strips and 0.83 (pfet) or 0.785 (nfet) above and below the diffusion.
# A metal1 frame around the diffusion joins the pads of both sides, so the
# strips leave through via1 only. The ring's lower left corner goes to x y.
proc gate_framed_mos {type name w l nf x y} {
    set pitch [expr {max($l + 0.29, 0.48)}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.57}]
    set ring_y [expr {$w / 2.0 + ($type eq "pfet" ? 0.83 : 0.785)}]
    set pad_low [expr {$w / 2.0 + ($type eq "pfet" ? 0.205 : 0.16)}]
    set cx [expr {$x + $ring_x + 0.085}]
    set cy [expr {$y + $ring_y + 0.085}]

    # the new cell lands on the box, and Magic refuses a copy on top of an identical one
    box values [grid $cx] [grid $cy] [grid $cx] [grid $cy]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf topc 1 botc 1
    place_centred $name $cx $cy

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set left_strip [lindex $strips 0]
    set right_strip [lindex $strips end]

    # gate frame
    set outer [expr {$w / 2.0 + 0.5}]
    foreach sign {1 -1} {
        set inner_edge [expr {$cy + $sign * $pad_low}]
        set outer_edge [expr {$cy + $sign * $outer}]
        area metal1 [expr {$left_strip - 0.445}] [expr {min($inner_edge, $outer_edge)}] \
            [expr {$right_strip + 0.445}] [expr {max($inner_edge, $outer_edge)}]
    }
    area metal1 [expr {$left_strip - 0.445}] [expr {$cy - $outer}] [expr {$left_strip - 0.275}] [expr {$cy + $outer}]
    area metal1 [expr {$right_strip + 0.275}] [expr {$cy - $outer}] [expr {$right_strip + 0.445}] [expr {$cy + $outer}]

    return [dict create cx $cx cy $cy w $w strips $strips \
        straps [list [expr {$left_strip - 0.36}] [expr {$right_strip + 0.36}]] \
        frame_top [expr {$cy + $outer}] frame_bottom [expr {$cy - $outer}] \
        ring_top [expr {$cy + $ring_y}] ring_bottom [expr {$cy - $ring_y}] \
        left $x right [expr {$x + 2 * ($ring_x + 0.085)}] \
        bottom $y top [expr {$y + 2 * ($ring_y + 0.085)}]]
}

proc place_centred {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $cx] - ($x2 - $x1) / 2}] [expr {[grid $cy] - ($y2 - $y1) / 2}]
    select clear
}

# Poly resistor, 0.69 um wide, upright with its ring's lower left corner at x y.
# The ring is 1.99 wide and l + 5.46 high; each terminal's metal1 is 0.59 wide
# and reaches from 0.055 inside the body to 2.05 beyond it.
proc res_high_po {name l x y} {
    set cx [expr {$x + 0.995}]
    set cy [expr {$y + $l / 2.0 + 2.73}]
    # the new cell lands on the box, and Magic refuses a copy on top of an identical one
    box values [grid $cx] [grid $cy] [grid $cx] [grid $cy]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $l
    place_centred $name $cx $cy
    dict create cx $cx cy $cy \
        terminal_top [expr {$cy + $l / 2.0 + 1.0}] terminal_bottom [expr {$cy - $l / 2.0 - 1.0}] \
        ring_top [expr {$cy + $l / 2.0 + 2.645}] ring_bottom [expr {$cy - $l / 2.0 - 2.645}] \
        ring_left [expr {$x + 0.085}] ring_right [expr {$x + 1.905}] \
        left $x right [expr {$x + 1.99}] bottom $y top [expr {$y + $l + 5.46}]
}

# MIM capacitor with its metal3 plate's lower left corner at x y. The plate is
# w + 1.86 wide and l + 0.4 high. The generator always adds a via3 strip for the
# bottom plate on the right; flip moves it to the left.
proc cap_mim_m3_1 {name w l x y {flip 0}} {
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {$y + $l / 2.0 + 0.2}]
    # the new cell lands on the box, and Magic refuses a copy on top of an identical one
    box values [grid $cx] [grid $cy] [grid $cx] [grid $cy]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax 60 lmax 60
    place_centred $name $cx $cy
    set top_left [expr {$cx - $w / 2.0 - 0.535}]
    set top_right [expr {$cx + $w / 2.0 - 0.575}]
    if {$flip} {
        select cell $name
        sideways
        select clear
        lassign [list [expr {2 * $cx - $top_right}] [expr {2 * $cx - $top_left}]] top_left top_right
    }
    dict create cx $cx cy $cy left $x right [expr {$x + $w + 1.86}] bottom $y top [expr {$y + $l + 0.4}] \
        plate_left $top_left plate_right $top_right \
        plate_bottom [expr {$cy - $l / 2.0 + 0.195}] plate_top [expr {$cy + $l / 2.0 - 0.195}]
}

# Contacts
proc tap_pad {x y {upright 0}} {
    square mcon $x $y 0.17
    if {$upright} {
        area metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        area metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# A via of one kind over a rectangle, with both metals grown around it
proc via {kind x1 y1 x2 y2} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $kind]
    set grow [dict get {via1 0.03 via2 0.05 via3 0.06 via4 0.2} $kind]
    foreach layer $layers {
        area $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    area $kind $x1 $y1 $x2 $y2
}

# Poly resistor of any kit width, upright with its ring's lower left corner at
# x y. The ring is w + 1.3 wide and l + 5.46 high, and each terminal's metal1
# reaches from 0.055 inside the body to 2.05 beyond it, as for res_high_po.
proc res_high_po_sized {name w l x y} {
    set cx [expr {$x + ($w + 1.3) / 2.0}]
    set cy [expr {$y + $l / 2.0 + 2.73}]
    set suffix [string map {. p} [format %.2f $w]]
    # the new cell lands on the box, and Magic refuses a copy on top of an identical one
    box values [grid $cx] [grid $cy] [grid $cx] [grid $cy]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$suffix $name l $l
    place_centred $name $cx $cy
    dict create cx $cx cy $cy \
        terminal_top [expr {$cy + $l / 2.0 + 1.0}] terminal_bottom [expr {$cy - $l / 2.0 - 1.0}] \
        ring_top [expr {$cy + $l / 2.0 + 2.645}] ring_bottom [expr {$cy - $l / 2.0 - 2.645}] \
        left $x right [expr {$x + $w + 1.3}] bottom $y top [expr {$y + $l + 5.46}]
}

# Device tables
# A block keeps its devices in a namespace variable mos, one entry per device:
# {type w l nf parts}, where parts equal parallel parts are drawn and LVS merges
# them again. These look the table up in the calling block's namespace.
proc mos_split {block name} {
    lassign [dict get [set ${block}::mos] $name] type w l nf parts
    if {$nf % $parts} { error "$name: $nf fingers do not split into $parts equal parts" }
    list $type [expr {$w / double($parts)}] $l [expr {$nf / $parts}] $parts
}

proc mos_part {name} { mos_split [uplevel 1 {namespace current}] $name }

# Ring extents of a gate-framed part
proc mos_width {name} {
    lassign [mos_split [uplevel 1 {namespace current}] $name] type w l nf
    expr {2 * ($nf * max($l + 0.29, 0.48) / 2.0 + 0.655)}
}

proc mos_height {name} {
    lassign [mos_split [uplevel 1 {namespace current}] $name] type w l nf
    expr {$w / $nf + 2 * (($type eq "pfet" ? 0.83 : 0.785) + 0.085)}
}

proc mos_finger {name} {
    lassign [mos_split [uplevel 1 {namespace current}] $name] type w l nf
    expr {$w / $nf}
}

# A port on a drawn box of its own metal
proc port_pin {net index use class layer x1 y1 x2 y2} {
    area $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
    port use $use
    port class $class
}

# Blocks
# load reads a .mag left by an earlier build, and drawing on top of it would
# join old and new wires, so whatever the cell holds goes first.
proc block_cell {block x y} {
    load $block -silent
    select top cell
    select area
    delete
    box 0 0 0 0
    ${block}::draw $x $y
}

# A block script run alone writes its cell; the core script sets core_layout
# and calls the block's cell procedure itself.
proc block_write {block} {
    units internal
    snap internal
    ${block}::cell 0 0
    top_write $block
}

# Size of the loaded top cell, then its .mag files and GDS. A cell that only places
# others (cells 0) saves itself alone. When the core pair wrote again the device cells it
# had loaded, its LVS then found the trim DAC's NMOS cut off from their nets.
proc top_write {cell {cells all}} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "$cell: %.3f x %.3f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    if {$cells eq "all"} { writeall force } else { save $cell }
    gds write $cell
    quit -noprompt
}
