orrery-downmix model zero-IF gain: the receiver model's two paths in the conversion gain bench's two flipped runs

.include benches/common/environment.spice

.param tone_amplitude=11.2m tone_phase=0 flip_time=40n
btone antenna 0 v = {tone_amplitude} * sin(2*pi*2.43e9*time + pi/180*{tone_phase} + (time >= {flip_time} ? pi : 0))
rantenna antenna port 50

* path I terminates the port; path Q is commutated by the Q LO
nrxi port loip loin bbip bbin di5 di4 di3 di2 di1 di0 swapi douti vdd 0 receiver_model
+ lna_gain={lna_gain_i} mixer_gain={mixer_gain_i} pole_frequency={pole_frequency_i}
nrxq port loqp loqn bbqp bbqn dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq vdd 0 receiver_model
+ terminates_port=0 lna_gain={lna_gain_q} mixer_gain={mixer_gain_q} pole_frequency={pole_frequency_q}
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
save v(port) v(bbip) v(bbin) v(bbqp) v(bbqn)

tran 5p 60n 0 5p
linearize
let vport = v(port)
let vdiffi = v(bbip) - v(bbin)
let vdiffq = v(bbqp) - v(bbqn)
wrdata model_gain_0.dat vport vdiffi vdiffq

alterparam tone_phase=90
reset
tran 5p 60n 0 5p
linearize
let vport = v(port)
let vdiffi = v(bbip) - v(bbin)
let vdiffq = v(bbqp) - v(bbqn)
wrdata model_gain_90.dat vport vdiffi vdiffq
quit 0
.endc
.end
