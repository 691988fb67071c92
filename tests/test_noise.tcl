# Receiver noise estimate from the printed figures of three benches

# A spec folder at tt for the noise estimate, its logs' text changed by a string map
proc noise_spec {name changes} {
    global build
    set spec [file join $build $name]
    file delete -force $spec
    set noise_log "nf_db = 2.0\nbaseband_noise_lo_stopped_i_nv = 10.0\nbaseband_noise_lo_stopped_q_nv = 10.0\n"
    set mixer_log "rdm_i_ohm = 200\nrdm_lo_stopped_i_ohm = 2000\nrdm_q_ohm = 200\nrdm_lo_stopped_q_ohm = 2000\n"
    set gain_log "gain_i_db = 20.0\ngain_q_db = 20.0\n"
    records::run_folder [file join $spec lna_noise tt] \
        [list run.log [string map $changes $noise_log] run.sp "title\n.temp 27\n.end"]
    records::run_folder [file join $spec mixer_gain tt] [list run.log [string map $changes $mixer_log]]
    records::run_folder [file join $spec conversion_gain tt] [list run.log "" post.log [string map $changes $gain_log]]
    return $spec
}

# At 300.15 K, 10 nV across 2 kohm leaves 4.09 pA, so v_on is 2.00 nV across 200 ohm. At 20 dB
# of gain the back end adds 0.0995 to the LNA's noise factor of 1.585. A slip of a factor of 2
# in the sideband count or in 4kT moves the NF by 0.25 dB or more, far past the tolerance.
set noise_tolerances {nf_dsb_i_db_tt 0.002 nf_dsb_q_db_tt 0.002 v_on_i_nv_tt 0.002 v_on_q_nv_tt 0.002}
check_figures noise_known [lindex [run_script noise_estimate.tcl [list [noise_spec noise_known {}]]] 1] \
    {nf_dsb_i_db_tt 2.2644 nf_dsb_q_db_tt 2.2644 v_on_i_nv_tt 1.9959 v_on_q_nv_tt 1.9959} $noise_tolerances

# Half the gain on Q gives four times its back end's share
set spec [noise_spec noise_q_half_gain {"gain_q_db = 20.0" "gain_q_db = 13.9794"}]
check_figures noise_q_half_gain [lindex [run_script noise_estimate.tcl [list $spec]] 1] \
    {nf_dsb_i_db_tt 2.2644 nf_dsb_q_db_tt 2.9730} $noise_tolerances

check_error noise_missing_figure \
    [run_script noise_estimate.tcl [list [noise_spec noise_missing_figure {"rdm_q_ohm = 200\n" ""}]]] \
    "printed no rdm_q_ohm"
set spec [noise_spec noise_missing_bench {}]
file delete -force [file join $spec conversion_gain]
check_error noise_missing_bench [run_script noise_estimate.tcl [list $spec]] "no run folder"
check_error noise_below_thermal \
    [run_script noise_estimate.tcl [list [noise_spec noise_below_thermal {"i_nv = 10.0" "i_nv = 5.0"}]]] \
    "below the thermal noise of R_off"
check_error noise_bad_arguments [run_script noise_estimate.tcl {}] "usage"
