* mixer zero-IF gain and LO-on baseband differential resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sch/bias.spice
.include build/sch/mixer.spice
.include build/sch/bb_load.spice

.param flo=2.43g period={1/flo} arf=20m phi=0 tflip=70n idm=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u
riref vdd iref 1meg
ciref vdd iref 1p

* LO, antiphase square waves through 50 ohm
vlop lopsrc 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
vlon lonsrc 0 pulse({vdd} 0 0 40p 40p {period/2-40p} {period})
rlop lopsrc lop 50
rlon lonsrc lon 50

* RF from the LNA drain tank, phase flipped by 180 degrees at tflip
brf rfsrc 0 v={arf*sin(2*pi*flo*time + phi*pi/180)*(1 - 2*u(time - tflip))}
rrf rfsrc rf 200

* differential test current for Rdm, switched on at tflip
idm bbn bbp pwl(0 0 {tflip} 0 {tflip+10p} {idm})
ridm bbn bbp 1meg

* blocks, with resistors for the LNA and trim DAC bias diodes
xbias iref vdd 0 iblna ibmix ibcm ibdac vcm vbn vbp bias
rlna iblna 0 10k
rdacbias ibdac vdd 20k
xmix rf lop lon bbp bbn vbn vbp vcm vdd 0 ibmix mixer
xload bbp bbn vcm vdd 0 ibcm ct ct bb_load

* trim DAC stand-in at mid code. Its sources and sinks balance there, so only their output
* resistance is modelled (an estimate of 100 kohm to each rail).
rdacpu vdd bbp 100k
rdacpd bbp 0 100k
rdacnu vdd bbn 100k
rdacnd bbn 0 100k
cdacp bbp 0 0.3p
cdacn bbn 0 0.3p

* comparator input RC stand-in
rcmpp bbp cmpp 2.5k
ccmpp cmpp 0 0.2p
rcmpn bbn cmpn 2.5k
ccmpn cmpn 0 0.2p

.control
set num_threads=1
save v(bbp) v(bbn) v(rf) v(vcm) v(vdd) v(xmix.follow) vdd#branch
let fail = 0
let fl = 2.43e9
let tper = 1/fl
let t1 = 50n
let t2 = t1 + 48*tper
let t3 = 80n
let t4 = t3 + 48*tper

* two runs 90 degrees apart, each flipped halfway
let sig = vector(2)
let rfamp = 0
let k = 0
let gain = 0
let rdm = 0
let tau = 0
let target = 0
let follow = 0
let followma = 0
let sourcemv = 0
let iddma = 0
let rdmoff = 0

* follower bias
op
let follow = v(xmix.follow)
let followma = abs(@m.xmix.xmbs.msky130_fd_pr__pfet_01v8[id])*1000
let sourcemv = (v(vdd) - follow)*1000
let iddma = abs(i(vdd))*1000

* Rdm with the LO stopped, for comparison
dc idm 0 10u 10u
let vdoff = v(bbp) - v(bbn)
let rdmoff = (vdoff[1] - vdoff[0])/10u
foreach ph 0 90
  alterparam phi=$ph
  reset
  tran 5p 100n 0 5p
  let vd = v(bbp) - v(bbn)
  let rc = v(rf)*cos(2*pi*fl*time)
  let rs = v(rf)*sin(2*pi*fl*time)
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
  let rfamp = 2*sqrt(ra^2 + rb^2)
  let offmv = (da + db)/2*1000
  let sigmv = (da - db)/2*1000
  echo "run phase $ph: offset $&offmv mV, half difference $&sigmv mV"
  let k = k + 1
end
let gain = sqrt(sig[0]^2 + sig[1]^2)/rfamp

* Rdm from a 10 uA differential step with the LO running and no RF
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

* pole from the 63 percent point of the step, LO ripple removed by a one-period running mean
linearize v(bbp) v(bbn)
let vdl = v(bbp) - v(bbn)
let n = floor(1/(2.43e9*5p) + 0.5)
let area = integ(vdl)
let stop = length(vdl) - 1
let top = stop - n
let runmean = (area[n,stop] - area[0,top])/(n*5p)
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
echo "rf_amplitude_mv = $&rfmv"
echo "gain_db = $&gaindb"
let polemhz = 1/(2*pi*tau)/1e6
echo "rdm_ohm = $&rdm"
echo "rdm_lo_stopped_ohm = $&rdmoff"
echo "step_pole_mhz = $&polemhz"
echo "follower_source_v = $&follow"
echo "follower_ma = $&followma"
echo "current_source_vsd_mv = $&sourcemv"
echo "idd_ma = $&iddma"
quit 0
.endc
.end
