# Area estimate of undrawn cells

set area_tolerances {footprint_top_um2 1 layout_factor 0.001 estimate_top_um2 1 estimate_undrawn_um2 1}

# top: two leaves of 10 x 10 plus 2.5 x 2.55, and a resistor of 2 x 10; drawn: 20 x 20 drawn in 1200
set known [file join $here cases area_known.spice]
set result [run_script area_estimate.tcl [list drawn 1200 top $known]]
judge area_known {expect {footprint_top_um2 233 layout_factor 3.0 estimate_top_um2 698 estimate_undrawn_um2 698}} \
    $result $area_tolerances

set faulty [file join $here cases area_faulty.spice]
check_error area_no_width [run_script area_estimate.tcl [list drawn 1200 no_width $faulty]] "no number for W"
check_error area_other_device [run_script area_estimate.tcl [list drawn 1200 other_resistor $faulty]] \
    "no footprint rule"
check_error area_missing_cell [run_script area_estimate.tcl [list drawn 1200 missing_child $faulty]] \
    "no subcircuit absent"
check_error area_missing_netlist \
    [run_script area_estimate.tcl [list drawn 1200 top [file join $build absent.spice]]] "no netlist"
check_error area_bad_area [run_script area_estimate.tcl [list drawn wide top $known]] "is not an area"
