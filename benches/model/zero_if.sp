orrery-downmix model zero-IF gain: the receiver model in the conversion gain bench's two flipped runs

.include benches/common/environment.spice

.param tone_amplitude=11.2m tone_phase=0 flip_time=40n
btone antenna 0 v = {tone_amplitude} * sin(2*pi*2.43e9*time + pi/180*{tone_phase} + (time >= {flip_time} ? pi : 0))
rantenna antenna port 50

nrx port lop lon bbp bbn d5 d4 d3 d2 d1 d0 swap dout vdd 0 receiver_model
+ lna_gain={lna_gain} mixer_gain={mixer_gain} pole_frequency={pole_frequency}
.model receiver_model orrery_rx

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
save v(port) v(bbp) v(bbn)

tran 5p 60n 0 5p
linearize
let vport = v(port)
let vdiff = v(bbp) - v(bbn)
wrdata model_gain_0.dat vport vdiff

alterparam tone_phase=90
reset
tran 5p 60n 0 5p
linearize
let vport = v(port)
let vdiff = v(bbp) - v(bbn)
wrdata model_gain_90.dat vport vdiff
quit 0
.endc
.end
