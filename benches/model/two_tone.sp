orrery-downmix model two-tone test: tones at 2.440 and 2.442 GHz, LO at 2.43 GHz, both paths

.include benches/common/environment.spice

* each tone's amplitude from the 50 ohm port (tone_amplitude, set by the driver)
btone antenna 0 v = {tone_amplitude} * (sin(2*pi*2.440e9*time) + sin(2*pi*2.442e9*time + 1))
rantenna antenna port 50

* path I terminates the port; path Q is commutated by the Q LO
nrxi port loip loin bbip bbin di5 di4 di3 di2 di1 di0 swapi douti vdd 0 receiver_model
+ lna_gain={lna_gain_i} lna_cubic={lna_cubic_i} mixer_gain={mixer_gain_i} mixer_cubic={mixer_cubic_i}
+ pole_frequency={pole_frequency_i}
nrxq port loqp loqn bbqp bbqn dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq vdd 0 receiver_model
+ terminates_port=0
+ lna_gain={lna_gain_q} lna_cubic={lna_cubic_q} mixer_gain={mixer_gain_q} mixer_cubic={mixer_cubic_q}
+ pole_frequency={pole_frequency_q}
.model receiver_model orrery_rx

* The third-order products sit 50 to 70 dB under the fundamentals, below the simulator's own error
* at its default tolerance.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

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
save v(bbip) v(bbin) v(bbqp) v(bbqn)

* 20 ns of start, then the tones' whole 500 ns beat
tran 10p 520n 0 10p
linearize
let vdiff_i = v(bbip) - v(bbin)
let vdiff_q = v(bbqp) - v(bbqn)
wrdata two_tone.dat vdiff_i vdiff_q
quit 0
.endc
.end
