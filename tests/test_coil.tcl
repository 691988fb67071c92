# Spiral area estimate

# 4 turns of 10 um at 3 um, 178.9 um outside: 80.9 um inside, d_avg 129.9 um, rho 0.3772, so
# 2.34 mu0 16 129.9e-6 / 2.0373 = 3.00 nH; with the 20 um ring, 218.9 um squared
set coil_tolerances {ld_turns 0 ld_outer_um 0.3 ld_area_um2 120 lg_turns 0 coil_area_um2 250}
set result [run_script coil_area.tcl {ld=3e-9}]
if {[lindex $result 0] != 0} {
    report coil_known 0 [lindex $result 1]
} else {
    check_figures coil_known [lindex $result 1] {ld_turns 4 ld_outer_um 178.9 ld_area_um2 47917} \
        $coil_tolerances
}

# the total is the sum of the coils, in either order
set one [figures [lindex [run_script coil_area.tcl {ld=3e-9 lg=9e-9}] 1]]
set other [figures [lindex [run_script coil_area.tcl {lg=9e-9 ld=3e-9}] 1]]
if {![dict exists $one coil_area_um2] || ![dict exists $other coil_area_um2]} {
    report coil_sum 0 "no total printed"
} else {
    set sum [expr {[dict get $one ld_area_um2] + [dict get $one lg_area_um2]}]
    report coil_sum [expr {abs([dict get $one coil_area_um2] - $sum) <= 1
        && [dict get $one coil_area_um2] == [dict get $other coil_area_um2]}] \
        "total [dict get $one coil_area_um2] against $sum and [dict get $other coil_area_um2]"
}

check_error coil_garbled [run_script coil_area.tcl {ld=3e-9O}] "is not NAME=HENRIES"
check_error coil_negative [run_script coil_area.tcl {ld=-3e-9}] "is not NAME=HENRIES"
check_error coil_too_large [run_script coil_area.tcl {ld=1e-3}] "no spiral"
check_error coil_no_arguments [run_script coil_area.tcl {}] "usage"
