orrery-downmix model calibration: the receiver model with the calibration logic in d_cosim, LO on

.include benches/common/environment.spice

* The leakage tone's offset is in offset_code32, taken with that tone on transistors, so the
* model's port is terminated with no tone.
rantenna port 0 50

nrx port lop lon bbp bbn d5 d4 d3 d2 d1 d0 swap dout vdd 0 receiver_model
+ offset_code32={offset_code32} rdm={rdm} pole_frequency={pole_frequency}
+ weight0={weight0} weight1={weight1} weight2={weight2} weight3={weight3} weight4={weight4} weight5={weight5}
+ threshold_plain={threshold_plain} threshold_swapped={threshold_swapped}
.model receiver_model orrery_rx

* Logic pins as in the receiver bench: reset pulsed low from 1 to 3 ns, calibration enabled at
* 40 ns, static trim at mid-scale
vreset reset 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 3n 0 3.1n {dvdd})
venable cal_en 0 pwl(0 0 40n 0 40.1n {dvdd})
vtrim_high trim_high 0 {dvdd}
vtrim_low trim_low 0 0

.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]
ainputs [clk reset cal_en trim_high trim_low trim_low trim_low trim_low trim_low dout]
+ [dclk dreset denable dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp] logic_in
afsm [dclk dreset denable dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap ddone] calibration
aoutputs [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap ddone]
+ [code5 code4 code3 code2 code1 code0 swap_drive done] logic_out

rcode5 code5 d5 1k
rcode4 code4 d4 1k
rcode3 code3 d3 1k
rcode2 code2 d2 1k
rcode1 code1 d1 1k
rcode0 code0 d0 1k
rswap swap_drive swap 1k

.control
set num_threads=1
save v(bbp) v(bbn) v(clk) v(cal_en) v(done) v(swap) v(dout) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 10p 420n 0 10p
linearize
let vdiff = v(bbp) - v(bbn)
let vcmp = vdiff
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
wrdata calibration.dat vdiff vcmp clk cal_en done swap dout d5 d4 d3 d2 d1 d0
quit 0
.endc
.end
