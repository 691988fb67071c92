orrery-downmix model calibration: the receiver model's two paths with the logic of the pair in d_cosim, LO on

.include benches/common/environment.spice

* The leakage tone's offset is in offset_code32, taken with that tone on transistors, so the
* model's port is terminated with no tone. Path I's instance terminates the port.
rantenna port 0 50

nrxi port loip loin bbip bbin di5 di4 di3 di2 di1 di0 swapi douti vdd 0 receiver_model
+ offset_code32={offset_code32_i} rdm={rdm_i} pole_frequency={pole_frequency_i}
+ weight0={weight0_i} weight1={weight1_i} weight2={weight2_i} weight3={weight3_i}
+ weight4={weight4_i} weight5={weight5_i}
+ threshold_plain={threshold_plain_i} threshold_swapped={threshold_swapped_i}
nrxq port loqp loqn bbqp bbqn dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq vdd 0 receiver_model
+ terminates_port=0
+ offset_code32={offset_code32_q} rdm={rdm_q} pole_frequency={pole_frequency_q}
+ weight0={weight0_q} weight1={weight1_q} weight2={weight2_q} weight3={weight3_q}
+ weight4={weight4_q} weight5={weight5_q}
+ threshold_plain={threshold_plain_q} threshold_swapped={threshold_swapped_q}
.model receiver_model orrery_rx

* Logic pins as in the receiver bench: reset pulsed low from 1 to 3 ns, calibration enabled at
* 40 ns, static trims at mid-scale
vreset reset 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 3n 0 3.1n {dvdd})
venable cal_en 0 pwl(0 0 40n 0 40.1n {dvdd})
vtrim_high trim_high 0 {dvdd}
vtrim_low trim_low 0 0

* Vector ports are taken MSB first: the first input is pins_in[16] (clk), the last pins_in[0]
* (cmp_q); the first output is pins_out[14] (code_i[5]), the last pins_out[0] (done).
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_iq.vvp"]
ainputs [clk reset cal_en trim_high trim_low trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_low douti doutq]
+ [dclk dreset denable dtrimi5 dtrimi4 dtrimi3 dtrimi2 dtrimi1 dtrimi0
+ dtrimq5 dtrimq4 dtrimq3 dtrimq2 dtrimq1 dtrimq0 dcmpi dcmpq] logic_in
alogic [dclk dreset denable dtrimi5 dtrimi4 dtrimi3 dtrimi2 dtrimi1 dtrimi0
+ dtrimq5 dtrimq4 dtrimq3 dtrimq2 dtrimq1 dtrimq0 dcmpi dcmpq]
+ [dcodei5 dcodei4 dcodei3 dcodei2 dcodei1 dcodei0 dswapi
+ dcodeq5 dcodeq4 dcodeq3 dcodeq2 dcodeq1 dcodeq0 dswapq ddone] calibration
aoutputs [dcodei5 dcodei4 dcodei3 dcodei2 dcodei1 dcodei0 dswapi
+ dcodeq5 dcodeq4 dcodeq3 dcodeq2 dcodeq1 dcodeq0 dswapq ddone]
+ [codei5 codei4 codei3 codei2 codei1 codei0 swapi_drive
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 swapq_drive done] logic_out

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

* as in the receiver bench, the analog default trtol of 7 rather than XSPICE's 1
set xtrtol=7
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(clk) v(cal_en) v(done) v(swapi) v(douti) v(swapq) v(doutq)
+ v(di5) v(di4) v(di3) v(di2) v(di1) v(di0) v(dq5) v(dq4) v(dq3) v(dq2) v(dq1) v(dq0)
tran 10p 460n 0 10p
linearize
let clk = v(clk)
let cal_en = v(cal_en)
let done = v(done)
let vdiff_i = v(bbip) - v(bbin)
let vcmp_i = vdiff_i
let swap_i = v(swapi)
let dout_i = v(douti)
let di5 = v(di5)
let di4 = v(di4)
let di3 = v(di3)
let di2 = v(di2)
let di1 = v(di1)
let di0 = v(di0)
let vdiff_q = v(bbqp) - v(bbqn)
let vcmp_q = vdiff_q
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
wrdata calibration.dat clk cal_en done vdiff_i vcmp_i swap_i dout_i di5 di4 di3 di2 di1 di0
+ vdiff_q vcmp_q swap_q dout_q dq5 dq4 dq3 dq2 dq1 dq0
quit 0
.endc
.end
