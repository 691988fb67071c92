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

* calibration clock and package
.include clock.spice
.include package.spice
