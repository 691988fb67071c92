orrery-downmix zero-IF conversion gain, RF tone at the LO frequency in two runs 90 degrees apart

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* About -35 dBm available from the port. The tone's phase steps by 180 degrees at 40 ns, so half of
* each run's baseband difference is the signal and the offset drops out.
.param tone_amplitude=11.2m tone_phase=0 flip_time=40n
btone antenna 0 v = {tone_amplitude} * sin(2*pi*2.43e9*time + pi/180*{tone_phase} + (time >= {flip_time} ? pi : 0))
rantenna antenna port 50
xpackage port pad package

xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* trim held at mid-scale, calibration idle
rcode5 dvdd d5 1k
rcode4 0 d4 1k
rcode3 0 d3 1k
rcode2 0 d2 1k
rcode1 0 d1 1k
rcode0 0 d0 1k
rswap 0 swap 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(port) v(bbp) v(bbn)

tran 5p 60n 0 5p
linearize
let vport = v(port)
let vdiff = v(bbp) - v(bbn)
wrdata gain_0.dat vport vdiff

alterparam tone_phase=90
reset
tran 5p 60n 0 5p
linearize
let vport = v(port)
let vdiff = v(bbp) - v(bbn)
wrdata gain_90.dat vport vdiff
.endc
.end
