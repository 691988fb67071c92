* Bench environment of the receiver: supplies, reference, LO, clock and package

* supplies
vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}

* 50 uA reference with its source impedance
ireference 0 iref_src 50u
rreference iref_src 0 1Meg
creference iref_src 0 1p
vreference_probe iref_src iref 0

* LO, 2.43 GHz, each pair in antiphase, Q a quarter period behind I, 40 ps edges, each line
* through 50 ohm; lo_swing 0 holds it
.param lo_period={1/2.43e9} lo_swing={vdd} lo_delay_q={lo_period/4}
vlo_i_plus lo_i_plus 0 pulse(0 {lo_swing} 0 40p 40p {lo_period/2-40p} {lo_period})
vlo_i_minus lo_i_minus 0 pulse({lo_swing} 0 0 40p 40p {lo_period/2-40p} {lo_period})
vlo_q_plus lo_q_plus 0 pulse(0 {lo_swing} {lo_delay_q} 40p 40p {lo_period/2-40p} {lo_period})
vlo_q_minus lo_q_minus 0 pulse({lo_swing} 0 {lo_delay_q} 40p 40p {lo_period/2-40p} {lo_period})
rlo_i_plus lo_i_plus loip 50
rlo_i_minus lo_i_minus loin 50
rlo_q_plus lo_q_plus loqp 50
rlo_q_minus lo_q_minus loqn 50

* calibration clock, 50 MHz, 100 ps edges, through 50 ohm; first rising edge at 5 ns
vclock clock_src 0 pulse(0 {dvdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50

* package: bond wire 1.0 nH with 0.3 ohm, pad and ESD 150 fF
.subckt package PORT PAD
lbond PORT wire 1n
rbond wire PAD 0.3
cpad PAD 0 150f
.ends package
