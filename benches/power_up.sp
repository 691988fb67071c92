orrery-downmix baseband common mode after VDD ramps from 0 V with the LO running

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

* LO and comparator clock running from the start
vlo_plus lo_plus 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
vlo_minus lo_minus 0 pulse({vdd} 0 0 40p 40p {period/2-40p} {period})
rlo_plus lo_plus lop 50
rlo_minus lo_minus lon 50
vclock clock_src 0 pulse(0 {dvdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50

* antenna port idle, package between it and the pad
.subckt package PORT PAD
lbond PORT wire 1n
rbond wire PAD 0.3
cpad PAD 0 150f
.ends package
rantenna port 0 50
xpackage port pad package
xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* trim at mid-scale
rcode5 dvdd d5 1k
rcode4 0 d4 1k
rcode3 0 d3 1k
rcode2 0 d2 1k
rcode1 0 d1 1k
rcode0 0 d0 1k
rswap 0 swap 1k

.control
set num_threads=1
save v(bbp) v(bbn) v(xrx.vcm) v(vdd) i(vsupply)
tran 10p 600n 0 10p
let cm = (v(bbp) + v(bbn))/2
let tper = 1/2.43e9
let t1 = 560n
let t2 = t1 + 48*tper
let cmavg = 1e30
let vcmavg = 1e30
let vddend = 1e30
let supply = 1e30
meas tran cmavg avg cm from=$&t1 to=$&t2
meas tran vcmavg avg v(xrx.vcm) from=$&t1 to=$&t2
meas tran vddend find v(vdd) at=$&t2
meas tran supply avg i(vsupply) from=$&t1 to=$&t2
if cmavg gt 1e29 or vcmavg gt 1e29 or vddend gt 1e29 or supply gt 1e29
  echo "ERROR: a measurement failed"
  quit 1
end
let err = abs(cmavg - vcmavg)*1000
let vcmmv = vcmavg*1000
let iddma = -supply*1000
echo "vcm_mv = $&vcmmv"
echo "idd_ma = $&iddma"
echo "cm_error_mv = $&err"
quit 0
.endc
.end
