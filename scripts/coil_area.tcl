# Estimated area of the on-chip spirals: tclsh coil_area.tcl NAME=HENRIES...
#
# Each coil is a square spiral of 10 um lines at 3 um spacing. Its inductance follows the modified
# Wheeler expression for a square spiral, L = 2.34 mu0 n^2 d_avg / (1 + 2.75 rho), with d_avg the
# mean of the outer and inner sizes and rho their difference over their sum. For each whole number
# of turns the outer size that gives L is found by bisection, and the smallest outer size whose
# hollow is at least 40% of it is kept. A 20 um keep-out ring is counted around each spiral.

source [file join [file dirname [info script]] waveform.tcl]

if {$argc < 1} {
    waveform::fail "usage: coil_area.tcl NAME=HENRIES..."
}

set line_width 10e-6
set spacing 3e-6
set keep_out 20e-6
set mu0 [expr {4e-7 * acos(-1)}]

proc inductance {turns outer} {
    global line_width spacing mu0
    set inner [expr {$outer - 2.0 * ($turns * $line_width + ($turns - 1) * $spacing)}]
    if {$inner <= 0} {
        return -1
    }
    set average [expr {0.5 * ($outer + $inner)}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    return [expr {2.34 * $mu0 * $turns * $turns * $average / (1.0 + 2.75 * $fill)}]
}

proc outer_size {turns target} {
    global line_width spacing
    set low [expr {2.0 * ($turns * $line_width + ($turns - 1) * $spacing) + 1e-9}]
    set high 5e-3
    if {[inductance $turns $high] < $target} {
        return -1
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[inductance $turns $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

set total 0.0
foreach argument $argv {
    if {![regexp {^(\w+)=(\S+)$} $argument -> name value] || ![string is double -strict $value]
            || $value <= 0} {
        waveform::fail "'$argument' is not NAME=HENRIES with a positive inductance"
    }
    set best -1
    for {set turns 1} {$turns <= 12} {incr turns} {
        set outer [outer_size $turns $value]
        if {$outer < 0} {
            continue
        }
        set inner [expr {$outer - 2.0 * ($turns * $line_width + ($turns - 1) * $spacing)}]
        if {$inner >= 0.4 * $outer && ($best < 0 || $outer < $best)} {
            set best $outer
            set best_turns $turns
        }
    }
    if {$best < 0} {
        waveform::fail "no spiral of 1 to 12 turns gives $name = $value H"
    }
    set area [expr {($best + 2.0 * $keep_out) ** 2}]
    set total [expr {$total + $area}]
    puts [format "%s_turns = %d" $name $best_turns]
    puts [format "%s_outer_um = %.1f" $name [expr {1e6 * $best}]]
    puts [format "%s_area_um2 = %.0f" $name [expr {1e12 * $area}]]
}
puts [format "coil_area_um2 = %.0f" [expr {1e12 * $total}]]
