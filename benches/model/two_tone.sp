orrery-downmix model two-tone test: tones at 2.440 and 2.442 GHz, LO at 2.43 GHz

.include benches/common/environment.spice

* each tone's amplitude from the 50 ohm port (tone_amplitude, set by the driver)
btone antenna 0 v = {tone_amplitude} * (sin(2*pi*2.440e9*time) + sin(2*pi*2.442e9*time + 1))
rantenna antenna port 50

nrx port lop lon bbp bbn d5 d4 d3 d2 d1 d0 swap dout vdd 0 receiver_model
+ lna_gain={lna_gain} lna_cubic={lna_cubic} mixer_gain={mixer_gain} mixer_cubic={mixer_cubic}
+ pole_frequency={pole_frequency}
.model receiver_model orrery_rx

* The third-order products sit 50 to 70 dB under the fundamentals, below the simulator's own error
* at its default tolerance.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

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
save v(bbp) v(bbn)

* 20 ns of start, then the tones' whole 500 ns beat
tran 10p 520n 0 10p
linearize
let vdiff = v(bbp) - v(bbn)
wrdata two_tone.dat vdiff
quit 0
.endc
.end
