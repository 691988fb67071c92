lna_noise: LNA noise figure at 2.44 GHz, loaded by the mixer, with the package and coils

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* The port resistor is noiseless, and its noise is added back at 290 K in the noise factor,
* so the figure keeps the standard reference temperature while the circuit runs at the corner's.
vport source 0 dc 0 ac 1
rport source port 50 noisy=0
xpackage port pad package

xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* trim at mid-scale, calibration idle
rcode5 dvdd d5 1k
rcode4 0 d4 1k
rcode3 0 d3 1k
rcode2 0 d2 1k
rcode1 0 d1 1k
rcode0 0 d0 1k
rswap 0 swap 1k

.control
set num_threads=1
* KLU breaks .noise, so Sparse 1.3 is forced
option sparse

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

echo "nf_db = $&nf"
.endc
.end
