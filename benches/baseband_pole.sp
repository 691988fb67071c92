orrery-downmix baseband pole and trim step with the LO on

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

rantenna port 0 50
xpackage port pad package
xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* Code 16 to 48 at 30 ns for the pole, then 33 and 31 for the trim step. Bits 5 to 0 of
* 16, 48, 33, 31 are 010000, 110000, 100001, 011111.
.param edge=100p
vcode5 code5 0 pwl(0 0 30n 0 {30n+edge} {dvdd} 80n {dvdd} {80n+edge} 0)
vcode4 code4 0 pwl(0 {dvdd} 60n {dvdd} {60n+edge} 0 80n 0 {80n+edge} {dvdd})
vcode3 code3 0 pwl(0 0 80n 0 {80n+edge} {dvdd})
vcode2 code2 0 pwl(0 0 80n 0 {80n+edge} {dvdd})
vcode1 code1 0 pwl(0 0 80n 0 {80n+edge} {dvdd})
vcode0 code0 0 pwl(0 0 60n 0 {60n+edge} {dvdd})
rcode5 code5 d5 1k
rcode4 code4 d4 1k
rcode3 code3 d3 1k
rcode2 code2 d2 1k
rcode1 code1 d1 1k
rcode0 code0 d0 1k
rswap 0 swap 1k

* Unit current from a second core at full code with its outputs held at the common mode. Its LO
* is held, so its switches stay off and its mixer and load draw equal currents from both outputs.
ireference_side 0 iref_side_src 50u
rreference_side iref_side_src 0 1Meg
xbias_side iref_side_src vdd 0 side_lna side_mix side_cm side_dac side_vcm side_vbn side_vbp bias
xld_side vdd side_drain coil l=3n
xcore_side side_drain 0 0 side_p side_n dvdd dvdd dvdd dvdd dvdd dvdd side_vcm side_vbn side_vbp
+ vdd 0 side_mix side_cm side_dac side_cmfb side_cmfb core
vside_p side_p 0 {0.3*vdd}
vside_n side_n 0 {0.3*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbp) v(bbn) i(vside_p) i(vside_n)
tran 10p 100n 0 10p
let vdiff = v(bbp) - v(bbn)
meas tran step_high avg vdiff from=70n to=80n
meas tran step_low avg vdiff from=90n to=100n
meas tran side_p avg i(vside_p) from=90n to=100n
meas tran side_n avg i(vside_n) from=90n to=100n
let lsb = 1e3 * (step_high - step_low) / 2
let unit = 1e6 * (side_p - side_n) / 63
echo "lsb_mv = $&lsb"
echo "iu_ua = $&unit"
linearize
let vdiff = v(bbp) - v(bbn)
wrdata baseband_pole.dat vdiff
.endc
.end
