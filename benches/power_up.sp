orrery-downmix baseband common mode of the I and Q paths after VDD ramps from 0 V with the LO running

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice

.param period={1/2.43e9} tramp=100n

* supplies and reference ramp together
vsupply vdd 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
vdigital dvdd 0 pwl(0 0 10n 0 {10n+tramp} {dvdd})
ireference 0 iref pwl(0 0 10n 0 {10n+tramp} 50u)
rreference iref 0 1Meg
creference iref 0 1p

* LO running from the start
.include benches/common/lo.spice

* comparator clock running from the start
.include benches/common/clock.spice

* antenna port idle, package between it and the pad
.include benches/common/package.spice
rantenna port 0 50
xpackage port pad package
xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* trim at mid-scale on both paths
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
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xrx.vcm) v(vdd) i(vsupply)
* The common mode is a mean over 48 LO periods, so a 20 ps ceiling is enough.
tran 10p 600n 0 20p
let cm_i = (v(bbip) + v(bbin))/2
let cm_q = (v(bbqp) + v(bbqn))/2
let tper = 1/2.43e9
let t1 = 560n
let t2 = t1 + 48*tper
let cmavg_i = 1e30
let cmavg_q = 1e30
let vcmavg = 1e30
let vddend = 1e30
let supply = 1e30
meas tran cmavg_i avg cm_i from=$&t1 to=$&t2
meas tran cmavg_q avg cm_q from=$&t1 to=$&t2
meas tran vcmavg avg v(xrx.vcm) from=$&t1 to=$&t2
meas tran vddend find v(vdd) at=$&t2
meas tran supply avg i(vsupply) from=$&t1 to=$&t2
if cmavg_i gt 1e29 or cmavg_q gt 1e29 or vcmavg gt 1e29 or vddend gt 1e29 or supply gt 1e29
  echo "ERROR: a measurement failed"
  quit 1
end
let err_i = abs(cmavg_i - vcmavg)*1000
let err_q = abs(cmavg_q - vcmavg)*1000
let err = max(err_i, err_q)
let vcmmv = vcmavg*1000
let iddma = -supply*1000
echo "vcm_mv = $&vcmmv"
echo "idd_ma = $&iddma"
echo "cm_error_i_mv = $&err_i"
echo "cm_error_q_mv = $&err_q"
echo "cm_error_mv = $&err"
quit 0
.endc
.end
