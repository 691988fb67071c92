orrery-downmix mixer zero-IF gain, LO-on differential resistance and LO-rate ripple

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

.param arf=4m phi=0 tflip=70n idm=0

* RF tone at the LO frequency from the antenna port, phase flipped by 180 degrees at tflip
brf antenna 0 v={arf*sin(2*pi*2.43e9*time + phi*pi/180)*(1 - 2*u(time - tflip))}
rantenna antenna port 50
xpackage port pad package
xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* trim held at mid-scale on both paths, comparator clocked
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

* differential test current for Rdm, switched on at tflip
idm bbn bbp pwl(0 0 {tflip} 0 {tflip+10p} {idm})

.control
set num_threads=1
let fail = 0
let fl = 2.43e9
let tper = 1/fl
let n = floor(tper/5p + 0.5)

* Averages span 43 LO periods. Ripple windows sit between comparator clock edges (rising at
* 45, 65 and 85 ns, falling at 55, 75 and 95 ns), so they hold no kickback.
let t1 = 50n
let t2 = t1 + 43*tper
let t3 = 80n
let t4 = t3 + 43*tper

let sig = vector(2)
let offs = vector(2)
let ripple_tone = vector(2)
let filtered_tone = vector(2)
let rfamp = 0
let k = 0
let i1 = floor(56n/5p)
let i2 = floor(64n/5p)
let i3 = floor(86n/5p)
let i4 = floor(94n/5p)
let follow = 0
let sourcemv = 0
let rdmoff = 0
let gain = 0
let tonemv = 0
let rdm = 0
let target = 0
let tau = 0
let ripple_idle = 0
let filtered_idle = 0

* follower bias
save v(xrx.xcore.xmixer_follow) v(vdd)
op
let follow = v(xrx.xcore.xmixer_follow)
let sourcemv = (v(vdd) - follow)*1000

* Rdm with the LO stopped, for comparison
save v(bbp) v(bbn)
dc idm 0 10u 10u
let vdoff = v(bbp) - v(bbn)
let rdmoff = (vdoff[1] - vdoff[0])/10u

* two runs 90 degrees apart, each flipped halfway
save v(bbp) v(bbn) v(xrx.drn) v(xrx.xcmp.fp) v(xrx.xcmp.fn)
foreach ph 0 90
  alterparam phi=$ph
  reset
  tran 5p 100n 0 5p
  let vd = v(bbp) - v(bbn)
  let rc = v(xrx.drn)*cos(2*pi*fl*time)
  let rs = v(xrx.drn)*sin(2*pi*fl*time)
  let da = 1e30
  let db = 1e30
  let ra = 1e30
  let rb = 1e30
  meas tran da avg vd from=$&t1 to=$&t2
  meas tran db avg vd from=$&t3 to=$&t4
  meas tran ra avg rc from=$&t1 to=$&t2
  meas tran rb avg rs from=$&t1 to=$&t2
  if da gt 1e29 or db gt 1e29 or ra gt 1e29 or rb gt 1e29
    let fail = 1
  end
  let sig[k] = (da - db)/2
  let offs[k] = (da + db)/2
  let rfamp = 2*sqrt(ra^2 + rb^2)
  linearize v(bbp) v(bbn) v(xrx.xcmp.fp) v(xrx.xcmp.fn)
  * LO-rate ripple: the differential less its one-period running mean, peak to peak
  let vdl = v(bbp) - v(bbn)
  let vfl = v(xrx.xcmp.fp) - v(xrx.xcmp.fn)
  let stop = length(vdl) - 1
  let top = stop - n
  let areab = integ(vdl)
  let areaf = integ(vfl)
  let restb = vdl[floor(n/2), top + floor(n/2)] - (areab[n,stop] - areab[0,top])/(n*5p)
  let restf = vfl[floor(n/2), top + floor(n/2)] - (areaf[n,stop] - areaf[0,top])/(n*5p)
  let ripple_tone[k] = max(vecmax(restb[i1,i2]) - vecmin(restb[i1,i2]), vecmax(restb[i3,i4]) - vecmin(restb[i3,i4]))
  let filtered_tone[k] = max(vecmax(restf[i1,i2]) - vecmin(restf[i1,i2]), vecmax(restf[i3,i4]) - vecmin(restf[i3,i4]))
  let k = k + 1
end
let gain = sqrt(sig[0]^2 + sig[1]^2)/rfamp
let tonemv = 1000*max(abs(sig[0]), abs(sig[1]))

* Rdm from a 10 uA differential step with no RF; the ripple before the step has no offset
alterparam arf=0
alterparam idm=10u
reset
tran 5p 100n 0 5p
let vd = v(bbp) - v(bbn)
let doff = 1e30
let don = 1e30
meas tran doff avg vd from=$&t1 to=$&t2
meas tran don avg vd from=$&t3 to=$&t4
if doff gt 1e29 or don gt 1e29
  let fail = 1
end
let rdm = (don - doff)/10u
let target = doff + 0.632*(don - doff)

linearize v(bbp) v(bbn) v(xrx.xcmp.fp) v(xrx.xcmp.fn)
let vdl = v(bbp) - v(bbn)
let vfl = v(xrx.xcmp.fp) - v(xrx.xcmp.fn)
let stop = length(vdl) - 1
let top = stop - n
let areab = integ(vdl)
let areaf = integ(vfl)
let runmean = (areab[n,stop] - areab[0,top])/(n*5p)
let restb = vdl[floor(n/2), top + floor(n/2)] - runmean
let restf = vfl[floor(n/2), top + floor(n/2)] - (areaf[n,stop] - areaf[0,top])/(n*5p)
let ripple_idle = vecmax(restb[i1,i2]) - vecmin(restb[i1,i2])
let filtered_idle = vecmax(restf[i1,i2]) - vecmin(restf[i1,i2])

* pole from the 63 percent point of the running mean
let tmid = time[0,top] + n*5p/2
let crossed = (runmean gt target)*(tmid gt 70n)
let tcross = vecmin(tmid + 1 - crossed)
if tcross gt 99n
  let fail = 1
end
let tau = tcross - 70n

if fail gt 0
  echo "ERROR: a measurement failed"
  quit 1
end
let rfmv = rfamp*1000
let gaindb = 20*log10(gain)
let polemhz = 1/(2*pi*tau)/1e6
let idlemv = ripple_idle*1000
let idlefmv = filtered_idle*1000
let tonepp = 1000*max(ripple_tone[0], ripple_tone[1])
let tonefpp = 1000*max(filtered_tone[0], filtered_tone[1])
echo "rf_amplitude_mv = $&rfmv"
echo "gain_db = $&gaindb"
echo "tone_offset_mv = $&tonemv"
echo "rdm_ohm = $&rdm"
echo "rdm_lo_stopped_ohm = $&rdmoff"
echo "step_pole_mhz = $&polemhz"
echo "ripple_idle_pp_mv = $&idlemv"
echo "ripple_idle_filtered_pp_mv = $&idlefmv"
echo "ripple_tone_pp_mv = $&tonepp"
echo "ripple_tone_filtered_pp_mv = $&tonefpp"
echo "follower_source_v = $&follow"
echo "current_source_vsd_mv = $&sourcemv"
quit 0
.endc
.end
