* Bench environment of the receiver: supplies, reference, LO, clock and package

* supplies
vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}

* 50 uA reference with its source impedance
ireference 0 iref_src 50u
rreference iref_src 0 1Meg
creference iref_src 0 1p
vreference_probe iref_src iref 0

* LO
.include lo.spice

* calibration clock, 50 MHz, 100 ps edges, through 50 ohm; first rising edge at 5 ns
vclock clock_src 0 pulse(0 {dvdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50

* package: bond wire 1.0 nH with 0.3 ohm, pad and ESD 150 fF
.subckt package PORT PAD
lbond PORT wire 1n
rbond wire PAD 0.3
cpad PAD 0 150f
.ends package
