orrery-downmix model compression: one tone at 2.4786 GHz stepped in level, both paths

.include benches/common/environment.spice

* One tone at LO + 48.6 MHz, whose level (dBm available from the 50 ohm port) the control loop
* steps. Each level runs 20 ns of start and one 20.6 ns cycle of the baseband tone.
.param tone_amplitude=6.32m
btone antenna 0 v = {tone_amplitude} * sin(2*pi*(2.43e9 + 2.43e9/50)*time)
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
let stop = 20n + 50/2.43e9
foreach level -40 -30 -26 -23 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let amplitude = sqrt(0.4*10^($level/10))
  alterparam tone_amplitude = $&amplitude
  reset
  tran 5p $&stop 0 5p
  linearize
  let vdiff_i = v(bbip) - v(bbin)
  let vdiff_q = v(bbqp) - v(bbqn)
  wrdata compression_{$level}.dat vdiff_i vdiff_q
  destroy all
end
quit 0
.endc
.end
