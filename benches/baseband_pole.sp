orrery-downmix baseband pole and trim step of the I and Q paths with the LO on

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

rantenna port 0 50
xpackage port pad package
xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* Both paths get the same codes, as in a lockstep calibration. Code 16 is held to 60 ns so that
* the baseband has settled from power-up, then 48 (rising step), 31 at 85 ns (falling step) and
* 33 at 110 ns for the trim step. Bits 5 to 0 of 16, 48, 31, 33 are 010000, 110000, 011111,
* 100001.
.param edge=100p
vcode5 code5 0 pwl(0 0 60n 0 {60n+edge} {dvdd} 85n {dvdd} {85n+edge} 0 110n 0 {110n+edge} {dvdd})
vcode4 code4 0 pwl(0 {dvdd} 110n {dvdd} {110n+edge} 0)
vcode3 code3 0 pwl(0 0 85n 0 {85n+edge} {dvdd} 110n {dvdd} {110n+edge} 0)
vcode2 code2 0 pwl(0 0 85n 0 {85n+edge} {dvdd} 110n {dvdd} {110n+edge} 0)
vcode1 code1 0 pwl(0 0 85n 0 {85n+edge} {dvdd} 110n {dvdd} {110n+edge} 0)
vcode0 code0 0 pwl(0 0 85n 0 {85n+edge} {dvdd})
rcodei5 code5 di5 1k
rcodei4 code4 di4 1k
rcodei3 code3 di3 1k
rcodei2 code2 di2 1k
rcodei1 code1 di1 1k
rcodei0 code0 di0 1k
rswapi 0 swapi 1k
rcodeq5 code5 dq5 1k
rcodeq4 code4 dq4 1k
rcodeq3 code3 dq3 1k
rcodeq2 code2 dq2 1k
rcodeq1 code1 dq1 1k
rcodeq0 code0 dq0 1k
rswapq 0 swapq 1k

* Unit current from a second core at full code with its outputs held at the common mode. Its LO
* is held, so its switches stay off and its mixer and load draw equal currents from both outputs.
ireference_side 0 iref_side_src 50u
rreference_side iref_side_src 0 1Meg
xbias_side iref_side_src vdd 0 side_lna side_mix side_cm side_dac side_mix_q side_cm_q side_dac_q
+ side_vcm side_vbn side_vbp bias
xld_side vdd side_drain coil l=3n
xcore_side side_drain 0 0 side_p side_n dvdd dvdd dvdd dvdd dvdd dvdd side_vcm side_vbn side_vbp
+ vdd 0 side_mix side_cm side_dac side_cmfb side_cmfb core
vside_p side_p 0 {0.3*vdd}
vside_n side_n 0 {0.3*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbip) v(bbin) v(bbqp) v(bbqn) i(vside_p) i(vside_n)
* The pole is read from means over whole LO periods, so a 20 ps ceiling is enough.
tran 10p 130n 0 20p
let vdiffi = v(bbip) - v(bbin)
let vdiffq = v(bbqp) - v(bbqn)
let failed = 0
foreach name high_i low_i high_q low_q side_p side_n
  let $name = 1e30
end
meas tran high_i avg vdiffi from=120n to=130n
meas tran low_i avg vdiffi from=100n to=110n
meas tran high_q avg vdiffq from=120n to=130n
meas tran low_q avg vdiffq from=100n to=110n
meas tran side_p avg i(vside_p) from=120n to=130n
meas tran side_n avg i(vside_n) from=120n to=130n
foreach name high_i low_i high_q low_q side_p side_n
  if $name gt 1e29
    let failed = 1
  end
end
if failed > 0
  echo "ERROR: a measurement failed"
  quit 1
end
let lsb_i = 1e3 * (high_i - low_i) / 2
let lsb_q = 1e3 * (high_q - low_q) / 2
let unit = 1e6 * (side_p - side_n) / 63
echo "lsb_i_mv = $&lsb_i"
echo "lsb_q_mv = $&lsb_q"
echo "iu_ua = $&unit"
linearize
let vdiffi = v(bbip) - v(bbin)
let vdiffq = v(bbqp) - v(bbqn)
wrdata baseband_pole.dat vdiffi vdiffq
quit 0
.endc
.end
