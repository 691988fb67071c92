orrery-downmix model characterisation: LNA and mixer gain from two tones beside the LO, whole receiver

.include spice/coil.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* Tones at LO + 24.3 MHz and LO - 48.6 MHz, each tone_amplitude (set by the driver) from the
* 50 ohm port. Over a window of 100 LO periods the LO, both tones and both baseband products run
* whole cycles, so each phasor is read free of the others. Their intermodulation lands at other
* frequencies.
.param lo_frequency=2.43e9 offset_frequency={2.43e9/100}
btone antenna 0 v = {tone_amplitude} * (sin(2*pi*(lo_frequency + offset_frequency)*time)
+ + sin(2*pi*(lo_frequency - 2*offset_frequency)*time + 1))
rantenna antenna port 50
xpackage port pad package

* The comparator is held idle so that its kickback adds nothing at the baseband frequencies
xrx pad lop lon bbp bbn idle_clock d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx
ridle_clock idle_clock 0 50

* trim held at mid-scale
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
save v(port) v(xrx.drn) v(bbp) v(bbn)

* 40 points an LO period, 100 periods of window after the offset run's 40 ns of start-up
let period = 1/2.43e9
let step = period/40
let stop = 40n + 100*period
tran $&step $&stop 0 $&step
linearize v(port) v(xrx.drn) v(bbp) v(bbn)
let port = v(port)
let drain = v(xrx.drn)
let vdiff = v(bbp) - v(bbn)
wrdata blocks.dat port drain vdiff
quit 0
.endc
.end
