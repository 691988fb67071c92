# Synthetic waveform records for the measurement scripts' tests

namespace eval records {}

proc records::write {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# A run folder as signoff sim leaves it: {file text ...}
proc records::run_folder {folder files} {
    file mkdir $folder
    foreach {name text} $files {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
}

# A zero-IF run: the tone at the port steps from phase to phase + step at flip, and the baseband
# settles to gain * amplitude * cos(phase + conversion phase) + offset, with LO-rate ripple.
proc records::conversion {path case phase} {
    set pi [expr {acos(-1)}]
    set frequency [dict get $case frequency]
    set amplitude [dict get $case amplitude]
    set gain [dict get $case gain]
    set theta [expr {[dict get $case theta] * $pi / 180.0}]
    set offset [dict get $case offset]
    set flip [dict get $case flip]
    set step [expr {[dict get $case flip_step] * $pi / 180.0}]
    set stop [dict get $case end]
    set tau 1e-9
    set rows {}
    set previous_level 0.0
    for {set index 0} {$index * 5e-12 <= $stop} {incr index} {
        set time [expr {$index * 5e-12}]
        set tone_phase [expr {$phase * $pi / 180.0 + ($time >= $flip ? $step : 0.0)}]
        set vport [expr {$amplitude * cos(2.0 * $pi * $frequency * $time + $tone_phase)}]
        set target [expr {$gain * $amplitude * cos($tone_phase + $theta) + $offset}]
        set since [expr {$time >= $flip ? $time - $flip : $time}]
        set start_level [expr {$time >= $flip ? $previous_level : 0.0}]
        set level [expr {$target + ($start_level - $target) * exp(-$since / $tau)}]
        if {$time < $flip} {
            set previous_level $level
        }
        set ripple [expr {0.2 * $gain * $amplitude * sin(4.0 * $pi * $frequency * $time)}]
        lappend rows [list $time $vport [expr {$level + $ripple}]]
    }
    write $path {time vport vdiff} $rows
}

# A start-up calibration, clocked as the calibration logic is: trial codes change on falling edges
# and the comparator decides on rising edges. The baseband is offset + (code - 31.5) lsb, settling
# with a 1 ns time constant; bumps adds a short spike to the comparator input at each decision.
proc records::receiver {path case} {
    set period 20e-9
    set step 20e-12
    set offset [dict get $case offset]
    set lsb [dict get $case lsb]
    set comparator_offset [dict get $case comparator_offset]
    set polarity [dict get $case polarity]
    set trim [dict get $case trim]
    set enable_time [dict get $case enable]
    set stop [dict get $case end]
    set bumps [expr {[dict exists $case bumps] ? [dict get $case bumps] : {}}]

    # Logic events, one per clock edge
    set meta 0
    set sync 0
    set state idle
    set index 5
    set trial 0
    set first 0
    set swap 0
    set done 0
    set out 0
    set code $trim
    set level [expr {$offset + ($code - 31.5) * $lsb}]
    set decision 0
    set spikes {}
    set rows {}
    set next_edge [expr {$period / 2}]
    set edge_is_fall 1
    set tau 1e-9
    set row_index 0
    set row_time 0.0
    while {$row_time <= $stop} {
        while {$next_edge <= $row_time} {
            if {$edge_is_fall} {
                set enable [expr {$next_edge > $enable_time}]
                set sync_now $sync
                set sync $meta
                set meta $enable
                if {!$sync_now} {
                    set state idle
                    set swap 0
                    set done 0
                } else {
                    switch $state {
                        idle {
                            set state search1
                            set index 5
                            set trial 32
                        }
                        search1 - search2 {
                            set clear [expr {$state eq "search1" ? $out : !$out}]
                            set decided [expr {$clear ? $trial & ~(1 << $index) : $trial}]
                            if {$index > 0} {
                                set trial [expr {$decided | (1 << ($index - 1))}]
                                incr index -1
                            } else {
                                # the redundant check of the side that bit 0 did not test
                                set trial [expr {($decided & 1) && $decided != 63 ? $decided + 1 : $decided}]
                                set state [expr {$state eq "search1" ? "check1" : "check2"}]
                            }
                        }
                        check1 - check2 {
                            set clear [expr {$state eq "check1" ? $out : !$out}]
                            set checked [expr {$clear && $trial > 0 ? $trial - 1 : $trial}]
                            if {$state eq "check1"} {
                                set first $checked
                                set trial $checked
                                set swap 1
                                set state settle
                            } else {
                                set trial [expr {($first + $checked + 1) >> 1}]
                                set swap 0
                                set done 1
                                set state finished
                            }
                        }
                        settle {
                            set state search2
                            set index 5
                            set trial 32
                        }
                    }
                }
                set code [expr {$state eq "idle" ? $trim : $trial}]
            } else {
                set input [expr {$swap ? -$level : $level}]
                set out [expr {$polarity * ($input - $comparator_offset) > 0 ? 1 : 0}]
                if {$state in {search1 check1 settle search2 check2}} {
                    if {$decision < [llength $bumps]} {
                        lappend spikes $next_edge [lindex $bumps $decision]
                    }
                    incr decision
                }
            }
            set edge_is_fall [expr {!$edge_is_fall}]
            set next_edge [expr {$next_edge + $period / 2}]
        }

        set target [expr {$offset + ($code - 31.5) * $lsb}]
        set level [expr {$target + ($level - $target) * exp(-$step / $tau)}]
        set phase [expr {fmod($row_time, $period)}]
        set clock [expr {$phase < $period / 2 ? 1.8 : 0.0}]
        set row [list $row_time $level $level $clock \
            [expr {$row_time > $enable_time ? 1.8 : 0.0}] [expr {1.8 * $done}] [expr {1.8 * $swap}] \
            [expr {1.8 * $out}]]
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend row [expr {1.8 * (($code >> $bit) & 1)}]
        }
        lappend rows $row
        incr row_index
        set row_time [expr {$row_index * $step}]
    }

    # Flat spikes of 0.2 ns about each decision's rising edge
    foreach {edge height} $spikes {
        set first_row [expr {int(ceil(($edge - 0.1e-9) / $step))}]
        set last_row [expr {int(floor(($edge + 0.1e-9) / $step))}]
        for {set index $first_row} {$index <= $last_row && $index < [llength $rows]} {incr index} {
            set row [lindex $rows $index]
            lset rows $index 2 [expr {[lindex $row 2] + $height}]
        }
    }
    write $path {time vdiff vcmp clk cal_en done swap dout d5 d4 d3 d2 d1 d0} $rows
}

# A first-order step of the baseband with LO-rate ripple
proc records::step {path case} {
    set pi [expr {acos(-1)}]
    set tau [expr {1.0 / (2.0 * $pi * [dict get $case pole])}]
    set start [dict get $case start]
    set height [dict get $case height]
    set ripple [dict get $case ripple]
    set period [dict get $case period]
    set stop [dict get $case end]
    set rows {}
    for {set index 0} {$index * 10e-12 <= $stop} {incr index} {
        set time [expr {$index * 10e-12}]
        set level [expr {$time < $start ? 0.0 : $height * (1.0 - exp(-($time - $start) / $tau))}]
        lappend rows [list $time [expr {0.01 + $level + $ripple * sin(2.0 * $pi * $time / $period)}]]
    }
    write $path {time vdiff} $rows
}

# Trim range: the baseband at code 0, then at code 63 from 25 ns
proc records::coverage_range {path case} {
    set rows {}
    for {set index 0} {$index * 10e-12 <= [dict get $case range_end]} {incr index} {
        set time [expr {$index * 10e-12}]
        set level [dict get $case [expr {$time < 25e-9 ? "at_zero" : "at_full"}]]
        lappend rows [list $time [expr {$level + 0.002 * sin(2.0 * acos(-1) * 2.43e9 * $time)}]]
    }
    write $path {time vdiff} $rows
}
