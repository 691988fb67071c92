orrery-downmix receiver: start-up calibration of the I/Q pair on transistors, logic in d_cosim

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* antenna port: a zero-IF tone that stands for LO leakage reflected from the antenna
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* Logic pins: reset pulsed low from 1 to 3 ns, calibration enabled at 80 ns, static trims at
* mid-scale. At ss_cold the baseband takes about 45 ns to settle from its start-up level, and the
* pre-calibration offset is read over the 20 ns before the enable. The co-simulator does not pass
* a level held from time zero as an edge, so the reset must fall after the start.
vreset reset 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 3n 0 3.1n {dvdd})
venable cal_en 0 pwl(0 0 80n 0 80.1n {dvdd})
vtrim_high trim_high 0 {dvdd}
vtrim_low trim_low 0 0

* calibration logic of the pair, co-simulated in Icarus. clock_latency stands for the routed
* logic's clock tree, which benches/receiver_latency.tcl sets.
.param clock_latency=0
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model logic_clock adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay={10p+clock_latency}
+ fall_delay={10p+clock_latency}
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_iq.vvp"]

* The co-simulator takes each vector port MSB first, so its first input is pins_in[16] (clk) and
* its last pins_in[0] (cmp_q), and its first output is pins_out[14] (code_i[5]) and its last
* pins_out[0] (done), in the order of the concatenations in cal_iq.
aclock [clk] [dclk] logic_clock
ainputs [reset cal_en trim_high trim_low trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_low douti doutq]
+ [dreset denable dtrimi5 dtrimi4 dtrimi3 dtrimi2 dtrimi1 dtrimi0
+ dtrimq5 dtrimq4 dtrimq3 dtrimq2 dtrimq1 dtrimq0 dcmpi dcmpq] logic_in
alogic [dclk dreset denable dtrimi5 dtrimi4 dtrimi3 dtrimi2 dtrimi1 dtrimi0
+ dtrimq5 dtrimq4 dtrimq3 dtrimq2 dtrimq1 dtrimq0 dcmpi dcmpq]
+ [dcodei5 dcodei4 dcodei3 dcodei2 dcodei1 dcodei0 dswapi
+ dcodeq5 dcodeq4 dcodeq3 dcodeq2 dcodeq1 dcodeq0 dswapq ddone] calibration
aoutputs [dcodei5 dcodei4 dcodei3 dcodei2 dcodei1 dcodei0 dswapi
+ dcodeq5 dcodeq4 dcodeq3 dcodeq2 dcodeq1 dcodeq0 dswapq ddone]
+ [codei5 codei4 codei3 codei2 codei1 codei0 swapi_drive
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 swapq_drive done] logic_out

* standard-cell output impedance, estimated
rcodei5 codei5 di5 1k
rcodei4 codei4 di4 1k
rcodei3 codei3 di3 1k
rcodei2 codei2 di2 1k
rcodei1 codei1 di1 1k
rcodei0 codei0 di0 1k
rswapi swapi_drive swapi 1k
rcodeq5 codeq5 dq5 1k
rcodeq4 codeq4 dq4 1k
rcodeq3 codeq3 dq3 1k
rcodeq2 codeq2 dq2 1k
rcodeq1 codeq1 dq1 1k
rcodeq0 codeq0 dq0 1k
rswapq swapq_drive swapq 1k

.control
set num_threads=1

* ngspice drops trtol from 7 to 1 in a deck with XSPICE devices, which tripled this run's time
* points. The bridges only carry logic levels, so the analog default is kept.
set xtrtol=7
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xrx.xcmpi.fp) v(xrx.xcmpi.fn) v(xrx.xcmpq.fp)
+ v(xrx.xcmpq.fn) v(clk) v(cal_en) v(done) v(swapi) v(douti) v(swapq) v(doutq)
+ v(di5) v(di4) v(di3) v(di2) v(di1) v(di0) v(dq5) v(dq4) v(dq3) v(dq2) v(dq1) v(dq0)

* 60 points an LO period. At ss_cold 30 points read 0.256 step of comparator ripple and a 2.1 mV
* residual on Q, where the PULSE LO at 10 ps reads 0.091 step and 0.24 mV, and 60 points 0.092
* step and 0.19 mV.
let step = 1/2.43e9/60
tran $&step 500n 0 $&step
linearize
let clk = v(clk)
let cal_en = v(cal_en)
let done = v(done)
let vdiff_i = v(bbip) - v(bbin)
let vcmp_i = v(xrx.xcmpi.fp) - v(xrx.xcmpi.fn)
let swap_i = v(swapi)
let dout_i = v(douti)
let di5 = v(di5)
let di4 = v(di4)
let di3 = v(di3)
let di2 = v(di2)
let di1 = v(di1)
let di0 = v(di0)
let vdiff_q = v(bbqp) - v(bbqn)
let vcmp_q = v(xrx.xcmpq.fp) - v(xrx.xcmpq.fn)
let swap_q = v(swapq)
let dout_q = v(doutq)
let dq5 = v(dq5)
let dq4 = v(dq4)
let dq3 = v(dq3)
let dq2 = v(dq2)
let dq1 = v(dq1)
let dq0 = v(dq0)
set wr_singlescale
set wr_vecnames
wrdata receiver.dat clk cal_en done vdiff_i vcmp_i swap_i dout_i di5 di4 di3 di2 di1 di0
+ vdiff_q vcmp_q swap_q dout_q dq5 dq4 dq3 dq2 dq1 dq0
.endc
.end
