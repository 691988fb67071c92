* LO at rf_frequency (2.43 GHz unless a sweep sets it), each pair in antiphase, Q a quarter
* period behind I, 40 ps edges, each line through 50 ohm; lo_swing 0 holds it
* The trapezoid is a clipped triangle from a B source, because ngspice breaks the step at every
* corner of a PULSE, which holds the whole receiver near 5 ps steps whatever the ceiling. Without
* breakpoints the step control can pass a corner, so a bench that reads a baseband offset keeps
* its ceiling at 60 points a period (30 points were within 0.5 mV of a 160-point run at tt, but
* not at ss_cold). KLU fails cm_loop's
* first time step without the 0 V series sources.
.param rf_frequency=2.43e9
.param lo_period={1/rf_frequency} lo_swing={vdd} lo_delay_q={lo_period/4} lo_edge=40p
.func lo_high(t) {max(0, min(1, 0.5 + lo_period/(2*pi*lo_edge)*asin(sin(2*pi/lo_period*(t - lo_edge/2)))))}
blo_i_plus lo_drive_i_plus 0 v={lo_swing}*lo_high(time)
blo_i_minus lo_drive_i_minus 0 v={lo_swing}*(1 - lo_high(time))
blo_q_plus lo_drive_q_plus 0 v={lo_swing}*lo_high(time - {lo_delay_q})
blo_q_minus lo_drive_q_minus 0 v={lo_swing}*(1 - lo_high(time - {lo_delay_q}))
vlo_i_plus lo_i_plus lo_drive_i_plus 0
vlo_i_minus lo_i_minus lo_drive_i_minus 0
vlo_q_plus lo_q_plus lo_drive_q_plus 0
vlo_q_minus lo_q_minus lo_drive_q_minus 0
rlo_i_plus lo_i_plus loip 50
rlo_i_minus lo_i_minus loin 50
rlo_q_plus lo_q_plus loqp 50
rlo_q_minus lo_q_minus loqn 50
