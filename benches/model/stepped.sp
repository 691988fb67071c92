orrery-downmix compression on transistors: one tone at 2.4786 GHz stepped in level, whole I/Q receiver

.include spice/coil.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* One tone at LO + 48.6 MHz from the 50 ohm port. Its amplitude steps every 70 LO periods after
* 40 ns of start-up (-40, -24, -20, -18, -16, -14, -12, -10 and -8 dBm available), and each
* level is read over the last 50 periods of its step, one cycle of the baseband tone.
.param lo_frequency=2.43e9 segment={70/2.43e9} start=40n
.param a0=6.325m a1=39.91m a2=63.25m a3=79.62m a4=100.2m a5=126.2m a6=158.9m a7=200.0m a8=251.8m
vlevel level 0 pwl(0 {a0} {start} {a0}
+ {start+segment} {a0} {start+segment+10p} {a1} {start+2*segment} {a1} {start+2*segment+10p} {a2}
+ {start+3*segment} {a2} {start+3*segment+10p} {a3} {start+4*segment} {a3} {start+4*segment+10p} {a4}
+ {start+5*segment} {a4} {start+5*segment+10p} {a5} {start+6*segment} {a5} {start+6*segment+10p} {a6}
+ {start+7*segment} {a6} {start+7*segment+10p} {a7} {start+8*segment} {a7} {start+8*segment+10p} {a8})
btone antenna 0 v = v(level) * sin(2*pi*(lo_frequency + lo_frequency/50)*time)
rantenna antenna port 50
xpackage port pad package

* comparators idle, trims at mid-scale
xrx pad loip loin loqp loqn bbip bbin bbqp bbqn idle_clock di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx
ridle_clock idle_clock 0 50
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
save v(bbip) v(bbin) v(bbqp) v(bbqn)
let period = 1/2.43e9
let step = period/40
let stop = 40n + 9*70*period
tran $&step $&stop 0 $&step
linearize v(bbip) v(bbin) v(bbqp) v(bbqn)
let vdiff_i = v(bbip) - v(bbin)
let vdiff_q = v(bbqp) - v(bbqn)
wrdata stepped.dat vdiff_i vdiff_q
quit 0
.endc
.end
