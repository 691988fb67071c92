orrery-downmix receiver: start-up calibration on transistors, logic in d_cosim

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* antenna port: a zero-IF tone that stands for LO leakage reflected from the antenna
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* Logic pins: reset pulsed low from 1 to 3 ns, calibration enabled at 80 ns, static trim at
* mid-scale. At ss_cold the baseband takes about 45 ns to settle from its start-up level, and the
* pre-calibration offset is read over the 20 ns before the enable. The co-simulator does not pass
* a level held from time zero as an edge, so the reset must fall after the start.
vreset reset 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 3n 0 3.1n {dvdd})
venable cal_en 0 pwl(0 0 80n 0 80.1n {dvdd})
vtrim_high trim_high 0 {dvdd}
vtrim_low trim_low 0 0

* calibration logic, co-simulated in Icarus. clock_latency stands for the routed logic's clock
* tree, which benches/receiver_latency.tcl sets.
.param clock_latency=0
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model logic_clock adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay={10p+clock_latency}
+ fall_delay={10p+clock_latency}
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]
aclock [clk] [dclk] logic_clock
ainputs [reset cal_en trim_high trim_low trim_low trim_low trim_low trim_low dout]
+ [dreset denable dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp] logic_in
afsm [dclk dreset denable dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap ddone] calibration
aoutputs [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap ddone]
+ [code5 code4 code3 code2 code1 code0 swap_drive done] logic_out

* standard-cell output impedance, estimated
rcode5 code5 d5 1k
rcode4 code4 d4 1k
rcode3 code3 d3 1k
rcode2 code2 d2 1k
rcode1 code1 d1 1k
rcode0 code0 d0 1k
rswap swap_drive swap 1k

.control
set num_threads=1
save v(bbp) v(bbn) v(xrx.xcmp.fp) v(xrx.xcmp.fn) v(clk) v(cal_en) v(done)
+ v(swap) v(dout) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 10p 460n 0 10p
linearize
let vdiff = v(bbp) - v(bbn)
let vcmp = v(xrx.xcmp.fp) - v(xrx.xcmp.fn)
let clk = v(clk)
let cal_en = v(cal_en)
let done = v(done)
let swap = v(swap)
let dout = v(dout)
let d5 = v(d5)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata receiver.dat vdiff vcmp clk cal_en done swap dout d5 d4 d3 d2 d1 d0
.endc
.end
