orrery-downmix mixer zero-IF gain, LO-on differential resistance and LO-rate ripple of the I and Q paths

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

* differential test current into each path for Rdm, switched on at tflip
idmi bbin bbip pwl(0 0 {tflip} 0 {tflip+10p} {idm})
idmq bbqn bbqp pwl(0 0 {tflip} 0 {tflip+10p} {idm})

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
let i1 = floor(56n/5p)
let i2 = floor(64n/5p)
let i3 = floor(86n/5p)
let i4 = floor(94n/5p)

let sig_i = vector(2)
let sig_q = vector(2)
let ripple_tone_i = vector(2)
let ripple_tone_q = vector(2)
let filtered_tone_i = vector(2)
let filtered_tone_q = vector(2)
let rfamp = 0
let k = 0
let follow_i = 0
let source_i = 0
let rdmoff_i = 0
let gain_i = 0
let tonemv_i = 0
let rdm_i = 0
let tau_i = 0
let ripple_idle_i = 0
let filtered_idle_i = 0
let follow_q = 0
let source_q = 0
let rdmoff_q = 0
let gain_q = 0
let tonemv_q = 0
let rdm_q = 0
let tau_q = 0
let ripple_idle_q = 0
let filtered_idle_q = 0

* follower bias
save v(xrx.xcorei.xmixer_follow) v(xrx.xcoreq.xmixer_follow) v(vdd)
op
let follow_i = v(xrx.xcorei.xmixer_follow)
let follow_q = v(xrx.xcoreq.xmixer_follow)
let source_i = (v(vdd) - follow_i)*1000
let source_q = (v(vdd) - follow_q)*1000

* Rdm with the LO stopped, for comparison
save v(bbip) v(bbin) v(bbqp) v(bbqn)
dc idmi 0 10u 10u
let vdoff = v(bbip) - v(bbin)
let rdmoff_i = (vdoff[1] - vdoff[0])/10u
dc idmq 0 10u 10u
let vdoff = v(bbqp) - v(bbqn)
let rdmoff_q = (vdoff[1] - vdoff[0])/10u

* two runs 90 degrees apart, each flipped halfway. They read means over windows of many LO
* periods, so they take a 10 ps ceiling, while the ripple run below keeps 5 ps.
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xrx.drn) v(xrx.xcmpi.fp) v(xrx.xcmpi.fn) v(xrx.xcmpq.fp) v(xrx.xcmpq.fn)
foreach ph 0 90
  alterparam phi=$ph
  reset
  tran 5p 100n 0 10p
  let vdi = v(bbip) - v(bbin)
  let vdq = v(bbqp) - v(bbqn)
  let rc = v(xrx.drn)*cos(2*pi*fl*time)
  let rs = v(xrx.drn)*sin(2*pi*fl*time)
  let dai = 1e30
  let dbi = 1e30
  let daq = 1e30
  let dbq = 1e30
  let ra = 1e30
  let rb = 1e30
  meas tran dai avg vdi from=$&t1 to=$&t2
  meas tran dbi avg vdi from=$&t3 to=$&t4
  meas tran daq avg vdq from=$&t1 to=$&t2
  meas tran dbq avg vdq from=$&t3 to=$&t4
  meas tran ra avg rc from=$&t1 to=$&t2
  meas tran rb avg rs from=$&t1 to=$&t2
  if dai gt 1e29 or dbi gt 1e29 or daq gt 1e29 or dbq gt 1e29 or ra gt 1e29 or rb gt 1e29
    let fail = 1
  end
  let sig_i[k] = (dai - dbi)/2
  let sig_q[k] = (daq - dbq)/2
  let rfamp = 2*sqrt(ra^2 + rb^2)
  linearize v(bbip) v(bbin) v(bbqp) v(bbqn) v(xrx.xcmpi.fp) v(xrx.xcmpi.fn) v(xrx.xcmpq.fp) v(xrx.xcmpq.fn)

  * LO-rate ripple: the differential less its one-period running mean, peak to peak
  let vdl = v(bbip) - v(bbin)
  let vfl = v(xrx.xcmpi.fp) - v(xrx.xcmpi.fn)
  let stop = length(vdl) - 1
  let top = stop - n
  let areab = integ(vdl)
  let areaf = integ(vfl)
  let restb = vdl[floor(n/2), top + floor(n/2)] - (areab[n,stop] - areab[0,top])/(n*5p)
  let restf = vfl[floor(n/2), top + floor(n/2)] - (areaf[n,stop] - areaf[0,top])/(n*5p)
  let ripple_tone_i[k] = max(vecmax(restb[i1,i2]) - vecmin(restb[i1,i2]), vecmax(restb[i3,i4]) - vecmin(restb[i3,i4]))
  let filtered_tone_i[k] = max(vecmax(restf[i1,i2]) - vecmin(restf[i1,i2]), vecmax(restf[i3,i4]) - vecmin(restf[i3,i4]))
  let vdl = v(bbqp) - v(bbqn)
  let vfl = v(xrx.xcmpq.fp) - v(xrx.xcmpq.fn)
  let stop = length(vdl) - 1
  let top = stop - n
  let areab = integ(vdl)
  let areaf = integ(vfl)
  let restb = vdl[floor(n/2), top + floor(n/2)] - (areab[n,stop] - areab[0,top])/(n*5p)
  let restf = vfl[floor(n/2), top + floor(n/2)] - (areaf[n,stop] - areaf[0,top])/(n*5p)
  let ripple_tone_q[k] = max(vecmax(restb[i1,i2]) - vecmin(restb[i1,i2]), vecmax(restb[i3,i4]) - vecmin(restb[i3,i4]))
  let filtered_tone_q[k] = max(vecmax(restf[i1,i2]) - vecmin(restf[i1,i2]), vecmax(restf[i3,i4]) - vecmin(restf[i3,i4]))
  let k = k + 1
end
let gain_i = sqrt(sig_i[0]^2 + sig_i[1]^2)/rfamp
let gain_q = sqrt(sig_q[0]^2 + sig_q[1]^2)/rfamp
let tonemv_i = 1000*max(abs(sig_i[0]), abs(sig_i[1]))
let tonemv_q = 1000*max(abs(sig_q[0]), abs(sig_q[1]))

* Rdm from a 10 uA differential step into each path with no RF; the ripple before the step has
* no offset
alterparam arf=0
alterparam idm=10u
reset
tran 5p 100n 0 5p
linearize v(bbip) v(bbin) v(bbqp) v(bbqn) v(xrx.xcmpi.fp) v(xrx.xcmpi.fn) v(xrx.xcmpq.fp) v(xrx.xcmpq.fn)
let vdl = v(bbip) - v(bbin)
let vfl = v(xrx.xcmpi.fp) - v(xrx.xcmpi.fn)
let doff = 1e30
let don = 1e30
meas tran doff avg vdl from=$&t1 to=$&t2
meas tran don avg vdl from=$&t3 to=$&t4
if doff gt 1e29 or don gt 1e29
  let fail = 1
end
let rdm_i = (don - doff)/10u
let target = doff + 0.632*(don - doff)
let stop = length(vdl) - 1
let top = stop - n
let areab = integ(vdl)
let areaf = integ(vfl)
let runmean = (areab[n,stop] - areab[0,top])/(n*5p)
let restb = vdl[floor(n/2), top + floor(n/2)] - runmean
let restf = vfl[floor(n/2), top + floor(n/2)] - (areaf[n,stop] - areaf[0,top])/(n*5p)
let ripple_idle_i = vecmax(restb[i1,i2]) - vecmin(restb[i1,i2])
let filtered_idle_i = vecmax(restf[i1,i2]) - vecmin(restf[i1,i2])

* pole of path I from the 63 percent point of the running mean
let tmid = time[0,top] + n*5p/2
let crossed = (runmean gt target)*(tmid gt 70n)
let tcross = vecmin(tmid + 1 - crossed)
if tcross gt 99n
  let fail = 1
end
let tau_i = tcross - 70n

let vdl = v(bbqp) - v(bbqn)
let vfl = v(xrx.xcmpq.fp) - v(xrx.xcmpq.fn)
let doff = 1e30
let don = 1e30
meas tran doff avg vdl from=$&t1 to=$&t2
meas tran don avg vdl from=$&t3 to=$&t4
if doff gt 1e29 or don gt 1e29
  let fail = 1
end
let rdm_q = (don - doff)/10u
let target = doff + 0.632*(don - doff)
let stop = length(vdl) - 1
let top = stop - n
let areab = integ(vdl)
let areaf = integ(vfl)
let runmean = (areab[n,stop] - areab[0,top])/(n*5p)
let restb = vdl[floor(n/2), top + floor(n/2)] - runmean
let restf = vfl[floor(n/2), top + floor(n/2)] - (areaf[n,stop] - areaf[0,top])/(n*5p)
let ripple_idle_q = vecmax(restb[i1,i2]) - vecmin(restb[i1,i2])
let filtered_idle_q = vecmax(restf[i1,i2]) - vecmin(restf[i1,i2])

* pole of path Q from the 63 percent point of the running mean
let tmid = time[0,top] + n*5p/2
let crossed = (runmean gt target)*(tmid gt 70n)
let tcross = vecmin(tmid + 1 - crossed)
if tcross gt 99n
  let fail = 1
end
let tau_q = tcross - 70n

if fail gt 0
  echo "ERROR: a measurement failed"
  quit 1
end
let rfmv = rfamp*1000
echo "rf_amplitude_mv = $&rfmv"
let gaindb_i = 20*log10(gain_i)
let polemhz_i = 1/(2*pi*tau_i)/1e6
let idlemv_i = ripple_idle_i*1000
let idlefmv_i = filtered_idle_i*1000
let tonepp_i = 1000*max(ripple_tone_i[0], ripple_tone_i[1])
let tonefpp_i = 1000*max(filtered_tone_i[0], filtered_tone_i[1])
echo "gain_i_db = $&gaindb_i"
echo "tone_offset_i_mv = $&tonemv_i"
echo "rdm_i_ohm = $&rdm_i"
echo "rdm_lo_stopped_i_ohm = $&rdmoff_i"
echo "step_pole_i_mhz = $&polemhz_i"
echo "ripple_idle_pp_i_mv = $&idlemv_i"
echo "ripple_idle_filtered_pp_i_mv = $&idlefmv_i"
echo "ripple_tone_pp_i_mv = $&tonepp_i"
echo "ripple_tone_filtered_pp_i_mv = $&tonefpp_i"
echo "follower_source_i_v = $&follow_i"
echo "current_source_vsd_i_mv = $&source_i"
let gaindb_q = 20*log10(gain_q)
let polemhz_q = 1/(2*pi*tau_q)/1e6
let idlemv_q = ripple_idle_q*1000
let idlefmv_q = filtered_idle_q*1000
let tonepp_q = 1000*max(ripple_tone_q[0], ripple_tone_q[1])
let tonefpp_q = 1000*max(filtered_tone_q[0], filtered_tone_q[1])
echo "gain_q_db = $&gaindb_q"
echo "tone_offset_q_mv = $&tonemv_q"
echo "rdm_q_ohm = $&rdm_q"
echo "rdm_lo_stopped_q_ohm = $&rdmoff_q"
echo "step_pole_q_mhz = $&polemhz_q"
echo "ripple_idle_pp_q_mv = $&idlemv_q"
echo "ripple_idle_filtered_pp_q_mv = $&idlefmv_q"
echo "ripple_tone_pp_q_mv = $&tonepp_q"
echo "ripple_tone_filtered_pp_q_mv = $&tonefpp_q"
echo "follower_source_q_v = $&follow_q"
echo "current_source_vsd_q_mv = $&source_q"

* the worse path under each figure's own name
let gaindb = min(gaindb_i, gaindb_q)
let tonemv = max(tonemv_i, tonemv_q)
let rdm = max(rdm_i, rdm_q)
let rdmoff = max(rdmoff_i, rdmoff_q)
let polemhz = min(polemhz_i, polemhz_q)
let idlemv = max(idlemv_i, idlemv_q)
let idlefmv = max(idlefmv_i, idlefmv_q)
let tonepp = max(tonepp_i, tonepp_q)
let tonefpp = max(tonefpp_i, tonefpp_q)
let follow = max(follow_i, follow_q)
let sourcemv = min(source_i, source_q)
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
