orrery-downmix model characterisation: LNA and mixer gain of each path from three tones beside the LO, whole receiver

.include spice/coil.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* Tones at LO + 24.3 MHz, LO - 48.6 MHz and LO + 243 MHz, each tone_amplitude (set by the driver)
* from the 50 ohm port. Over a window of 100 LO periods the LO, every tone and every baseband
* product run whole cycles, so each phasor is read free of the others. Their intermodulation lands
* at other frequencies. The tone ten times farther out gives the baseband pole a gain ratio of
* tens of percent to rest on.
.param lo_frequency=2.43e9 offset_frequency={2.43e9/100}
btone antenna 0 v = {tone_amplitude} * (sin(2*pi*(lo_frequency + offset_frequency)*time)
+ + sin(2*pi*(lo_frequency - 2*offset_frequency)*time + 1)
+ + sin(2*pi*(lo_frequency + 10*offset_frequency)*time + 2))
rantenna antenna port 50
xpackage port pad package

* The comparators are held idle so that their kickback adds nothing at the baseband frequencies
xrx pad loip loin loqp loqn bbip bbin bbqp bbqn idle_clock di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx
ridle_clock idle_clock 0 50

* trims held at mid-scale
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
save v(port) v(xrx.drn) v(bbip) v(bbin) v(bbqp) v(bbqn)

* 40 points an LO period, 100 periods of window after 40 ns of start-up
let period = 1/2.43e9
let step = period/40
let stop = 40n + 100*period
tran $&step $&stop 0 $&step
linearize v(port) v(xrx.drn) v(bbip) v(bbin) v(bbqp) v(bbqn)
let port = v(port)
let drain = v(xrx.drn)
let vdiff_i = v(bbip) - v(bbin)
let vdiff_q = v(bbqp) - v(bbqn)
wrdata blocks.dat port drain vdiff_i vdiff_q
quit 0
.endc
.end
