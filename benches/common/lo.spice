* LO, 2.43 GHz, each pair in antiphase, Q a quarter period behind I, 40 ps edges, each line
* through 50 ohm; lo_swing 0 holds it
* The trapezoid is a clipped triangle from a B source, because ngspice breaks the step at every
* corner of a PULSE, which holds the whole receiver near 5 ps steps whatever the ceiling. A bench
* that reads a baseband offset to a few tens of uV sets lo_breaks 1 to get the PULSE instead,
* since its step control lands on the LO corners and the smooth form moves those offsets by up
* to 0.2 mV at the same ceiling. The series sources hold 0 V unless lo_breaks is 1, and KLU fails
* cm_loop's first time step without them.
.param lo_period={1/2.43e9} lo_swing={vdd} lo_delay_q={lo_period/4} lo_edge=40p lo_breaks=0
.param lo_smooth={lo_breaks ? 0 : lo_swing} lo_pulse={lo_breaks ? lo_swing : 0}
.param lo_start={lo_breaks ? 0 : 1}
.func lo_high(t) {max(0, min(1, 0.5 + lo_period/(2*pi*lo_edge)*asin(sin(2*pi/lo_period*(t - lo_edge/2)))))}
blo_i_plus lo_drive_i_plus 0 v={lo_smooth}*lo_high(time)
blo_i_minus lo_drive_i_minus 0 v={lo_smooth}*(1 - lo_high(time))
blo_q_plus lo_drive_q_plus 0 v={lo_smooth}*lo_high(time - {lo_delay_q})
blo_q_minus lo_drive_q_minus 0 v={lo_smooth}*(1 - lo_high(time - {lo_delay_q}))
vlo_i_plus lo_i_plus lo_drive_i_plus pulse(0 {lo_pulse} {lo_start} 40p 40p {lo_period/2-40p} {lo_period})
vlo_i_minus lo_i_minus lo_drive_i_minus pulse({lo_pulse} 0 {lo_start} 40p 40p {lo_period/2-40p} {lo_period})
vlo_q_plus lo_q_plus lo_drive_q_plus pulse(0 {lo_pulse} {lo_start+lo_delay_q} 40p 40p {lo_period/2-40p} {lo_period})
vlo_q_minus lo_q_minus lo_drive_q_minus pulse({lo_pulse} 0 {lo_start+lo_delay_q} 40p 40p {lo_period/2-40p} {lo_period})
rlo_i_plus lo_i_plus loip 50
rlo_i_minus lo_i_minus loin 50
rlo_q_plus lo_q_plus loqp 50
rlo_q_minus lo_q_minus loqn 50
