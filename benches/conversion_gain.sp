orrery-downmix zero-IF conversion gain of the I and Q paths, RF tone at the LO frequency in two runs 90 degrees apart

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* About -35 dBm available from the port. The tone's phase steps by 180 degrees at 150 ns, so half
* of each run's baseband difference is the signal and the offset drops out. Each path's LNA drain
* settles from start-up with a time constant of about 40 ns, and a flip at 40 ns read path I 0.12 dB
* low at tt, so the windows wait for it. The tone runs at rf_frequency from lo.spice, so it
* follows the LO when a sweep moves the channel.
.param tone_amplitude=11.2m tone_phase=0 flip_time=150n
btone antenna 0 v = {tone_amplitude} * sin(2*pi*{rf_frequency}*time + pi/180*{tone_phase} + (time >= {flip_time} ? pi : 0))
rantenna antenna port 50
xpackage port pad package

xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* trim held at mid-scale on both paths, calibration idle
rcodei5 dvdd di5 1k
rcodei4 0 di4 1k
rcodei3 0 di3 1k
rcodei2 0 di2 1k
rcodei1 0 di1 1k
rcodei0 0 di0 1k
rswapi 0 swapi 1k
rcodeq5 dvdd dq5 1k
rcodeq4 0 dq4 1k
rcodeq3 0 dq3 1k
rcodeq2 0 dq2 1k
rcodeq1 0 dq1 1k
rcodeq0 0 dq0 1k
rswapq 0 swapq 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(port) v(bbip) v(bbin) v(bbqp) v(bbqn)

* The gains and phases are correlations over 10 ns windows of baseband, so a 10 ps ceiling is
* enough.
tran 5p 170n 0 10p
linearize
let vport = v(port)
let vdiffi = v(bbip) - v(bbin)
let vdiffq = v(bbqp) - v(bbqn)
wrdata gain_0.dat vport vdiffi vdiffq

alterparam tone_phase=90
reset
tran 5p 170n 0 10p
linearize
let vport = v(port)
let vdiffi = v(bbip) - v(bbin)
let vdiffq = v(bbqp) - v(bbqn)
wrdata gain_90.dat vport vdiffi vdiffq
.endc
.end
