# Receiver noise figure estimated from the printed figures of lna_noise, mixer_gain and
# conversion_gain in a signoff sim run's spec/ folder: tclsh noise_estimate.tcl SPEC_FOLDER
# The method is in the design notes, section Receiver noise, an estimate.

source [file join [file dirname [info script]] run_figures.tcl]

set boltzmann 1.380649e-23
set reference_kelvin 290.0
set source_ohm 50.0

if {$argc != 1} {
    figures::fail "usage: noise_estimate.tcl SPEC_FOLDER"
}
set spec [lindex $argv 0]

set corners [lsort [lmap folder [glob -nocomplain -type d -directory [file join $spec lna_noise] *] {file tail $folder}]]
if {[llength $corners] == 0} {
    figures::fail "no lna_noise run in $spec"
}

puts "Receiver noise figure, an estimate and not a simulation: ngspice has no periodic noise analysis"
puts "and its devices make no noise in a transient run. The LO-on baseband noise is the LO-stopped"
puts "noise current across R_on plus the thermal noise of R_on, referred to the port through the"
puts "zero-IF gain against the source's noise in both sidebands (double-sideband NF). Noise folded"
puts "down from the LO's harmonics and the switches' own noise are left out."
puts ""
puts [format "%-8s %-4s %-8s %-9s %-9s %-10s %-11s %-10s %-9s %s" corner path "LNA NF" R_off R_on v_off i_n v_on gain "NF, DSB"]

set figures {}
foreach corner $corners {
    set noise_run [file join $spec lna_noise $corner]
    set mixer_run [file join $spec mixer_gain $corner]
    set gain_run [file join $spec conversion_gain $corner]
    foreach run [list $mixer_run $gain_run] {
        if {![file isdirectory $run]} {
            figures::fail "no run folder $run"
        }
    }
    set celsius [figures::deck_value $noise_run {^\.temp\s+(\S+)}]
    set kelvin [expr {$celsius + 273.15}]
    lassign [figures::needed $noise_run nf_db] lna_nf_db
    set lna_factor [expr {pow(10.0, $lna_nf_db / 10.0)}]

    foreach path {i q} {
        lassign [figures::needed $noise_run baseband_noise_lo_stopped_${path}_nv] off_nv
        lassign [figures::needed $mixer_run [list rdm_lo_stopped_${path}_ohm rdm_${path}_ohm]] off_ohm on_ohm
        lassign [figures::needed $gain_run gain_${path}_db] gain_db
        if {$off_ohm <= 0 || $on_ohm <= 0 || $off_nv <= 0} {
            figures::fail "$corner, path $path: R_off $off_ohm ohm, R_on $on_ohm ohm and v_off $off_nv nV must be positive"
        }

        # noise current that the LO-stopped resistance leaves in v_off
        set off_squared [expr {pow($off_nv * 1e-9, 2)}]
        set off_thermal [expr {4.0 * $boltzmann * $kelvin * $off_ohm}]
        if {$off_squared < $off_thermal} {
            figures::fail "$corner, path $path: v_off ($off_nv nV) is below the thermal noise of R_off ($off_ohm ohm)"
        }
        set current_squared [expr {($off_squared - $off_thermal) / ($off_ohm * $off_ohm)}]

        # LO running: the same current across R_on, and R_on's own noise
        set on_squared [expr {4.0 * $boltzmann * $kelvin * $on_ohm + $current_squared * $on_ohm * $on_ohm}]
        set gain [expr {pow(10.0, $gain_db / 20.0)}]
        set source_squared [expr {2.0 * $gain * $gain * $boltzmann * $reference_kelvin * $source_ohm}]
        set nf_db [expr {10.0 * log10($lna_factor + $on_squared / $source_squared)}]

        puts [format "%-8s %-4s %-8s %-9s %-9s %-10s %-11s %-10s %-9s %.2f dB" $corner [string toupper $path] \
            [format "%.2f dB" $lna_nf_db] [format "%.0f ohm" $off_ohm] [format "%.0f ohm" $on_ohm] \
            [format "%.2f nV" $off_nv] [format "%.2f pA" [expr {1e12 * sqrt($current_squared)}]] \
            [format "%.2f nV" [expr {1e9 * sqrt($on_squared)}]] [format "%.2f dB" $gain_db] $nf_db]
        lappend figures [format "v_on_%s_nv_%s = %.4f" $path $corner [expr {1e9 * sqrt($on_squared)}]]
        lappend figures [format "nf_dsb_%s_db_%s = %.3f" $path $corner $nf_db]
    }
}
puts "Noise densities are per root hertz, v_off at 5 MHz with the LO stopped."
puts ""
puts [join $figures \n]
