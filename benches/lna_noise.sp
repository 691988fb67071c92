lna_noise: LNA noise figure at 2.44 GHz, loaded by both mixers, and baseband noise of the I and Q paths with the LO stopped

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* The port resistor is noiseless, and its noise is added back at 290 K in the noise factor,
* so the figure keeps the standard reference temperature while the circuit runs at the corner's.
vport source 0 dc 0 ac 1
rport source port 50 noisy=0
xpackage port pad package

xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* trim at mid-scale on both paths, calibration idle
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
* KLU breaks .noise, so Sparse 1.3 is forced
option sparse
let nf = 0
let noise_i = 0
let noise_q = 0
let noise_worse = 0

* Schematic estimate from .noise at the LNA drain
noise v(xrx.drn) vport lin 1 2.44e9 2.44e9 1
let input_noise = inoise_spectrum
if length(input_noise) <> 1
  echo "lna_noise: no noise point"
  quit 1
end
let source_noise = 4*1.380649e-23*290*50
let nf = 10*log10(1 + input_noise^2/source_noise)

* Poly resistors must make noise, so the damping resistor's share is checked
if onoise_r.xrx.xlna.xrdamp.rbody <= 0
  echo "lna_noise: poly resistors are silent"
  quit 1
end

* Baseband noise of each path at 5 MHz in the operating point, where the LO is stopped and the
* switches are off. Holding one switch of each pair on changes it by less than 0.01%, since Cy
* blocks the follower at 5 MHz. With the LO running the switched Cy lowers the baseband
* resistance about tenfold, which .noise cannot see, so this is only a bound for the estimate
* of the receiver's noise.
noise v(bbip,bbin) vport lin 1 5e6 5e6 1
if length(onoise_spectrum) <> 1
  echo "lna_noise: no baseband noise point on path I"
  quit 1
end
let noise_i = 1e9*onoise_spectrum
noise v(bbqp,bbqn) vport lin 1 5e6 5e6 1
if length(onoise_spectrum) <> 1
  echo "lna_noise: no baseband noise point on path Q"
  quit 1
end
let noise_q = 1e9*onoise_spectrum
let noise_worse = max(noise_i, noise_q)

echo "nf_db = $&nf"
echo "baseband_noise_lo_stopped_i_nv = $&noise_i"
echo "baseband_noise_lo_stopped_q_nv = $&noise_q"
echo "baseband_noise_lo_stopped_nv = $&noise_worse"
.endc
.end
