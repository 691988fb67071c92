* baseband common-mode loop margins and step response
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sch/bias.spice
.include build/sch/mixer.spice
.include build/sch/bb_load.spice

.param flo=2.43g period={1/flo} tstep=150n dstep=20m
.param rfollow=35 rswitch=27

* trim DAC stand-in at mid code (output resistance only) and comparator input RC
.subckt loads bbp bbn vdd
rdacpu vdd bbp 100k
rdacpd bbp 0 100k
rdacnu vdd bbn 100k
rdacnd bbn 0 100k
cdacp bbp 0 0.3p
cdacn bbn 0 0.3p
rcmpp bbp cmpp 2.5k
ccmpp cmpp 0 0.2p
rcmpn bbn cmpn 2.5k
ccmpn cmpn 0 0.2p
.ends

* Cy as the running LO shows it to the common mode. In an operating point both switches are
* off, so Cy is added here through the follower and switch resistances, each switch on half the
* time. The resistances are the tt values of the follower (1/gm) and of switch_bench.
.subckt cylo bbp bbn
rswp bbp sw {2*rswitch}
rswn bbn sw {2*rswitch}
cy sw fo 4p
rfo fo 0 {rfollow}
.ends

* a copy of the loop with its own bias, LO held static
.subckt half cmo ct vdd
iref vdd iref 50u
riref vdd iref 1meg
ciref vdd iref 1p
xbias iref vdd 0 iblna ibmix ibcm ibdac vcm vbn vbp bias
rlna iblna 0 10k
rdacbias ibdac vdd 20k
vlop lopsrc 0 0
vlon lonsrc 0 {vdd}
rlop lopsrc lop 50
rlon lonsrc lon 50
xmix 0 lop lon bbp bbn vbn vbp vcm vdd 0 ibmix mixer
xload bbp bbn vcm vdd 0 ibcm cmo ct bb_load
xloads bbp bbn vdd loads
xcy bbp bbn cylo
.ends

vdd vdd 0 {vdd}

* voltage injection
xv cmov ctv vdd half
vinj ctv cmov dc 0 ac 1

* current injection
xi cmoi cti vdd half
vprobe cmoi cti dc 0
iinj 0 cti dc 0 ac 1

* closed loop with the LO running, step on the amplifier's reference
iref vdd iref 50u
riref vdd iref 1meg
ciref vdd iref 1p
xbias iref vdd 0 iblna ibmix ibcm ibdac vcm vbn vbp bias
rlna iblna 0 10k
rdacbias ibdac vdd 20k
vlop lopsrc 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
vlon lonsrc 0 pulse({vdd} 0 0 40p 40p {period/2-40p} {period})
rlop lopsrc lop 50
rlon lonsrc lon 50
vref refsrc 0 pwl(0 {vdd*8/26} {tstep} {vdd*8/26} {tstep+100p} {vdd*8/26+dstep})
rref refsrc ref 100
cref ref 0 2p
xmix 0 lop lon bbp bbn vbn vbp vcm vdd 0 ibmix mixer
xload bbp bbn ref vdd 0 ibcm ct ct bb_load
xloads bbp bbn vdd loads

.control
set num_threads=1
let fail = 0
let dcgain = 0
let fumhz = 0
let f180mhz = 0
let pm = 0
let margin = 0

* loop gain from both injections
* The output resistance of the amplifier and the load at CT are both high at low frequency, so
* neither injection alone is exact. Middlebrook's combination of the two is.
save v(cmov) v(ctv) i(vprobe)
ac dec 40 10k 100g
let tv = -v(cmov)/v(ctv)
let ti = -i(vprobe)/(1 + i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dcgain = tdb[0]
let fu = 1e30
let phu = 1e30
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=$&fu
if fu gt 1e29 or phu gt 1e29
  let fail = 1
end
let pm = 180 + phu
let f180 = 1e30
let g180 = 1e30
meas ac f180 when tph=-180 fall=1
meas ac g180 find tdb at=$&f180
if f180 gt 1e29 or g180 gt 1e29
  let fail = 1
end
let margin = -g180
let fumhz = fu/1e6
let f180mhz = f180/1e6

* step response, LO ripple removed by a one-period running mean
save v(bbp) v(bbn)
tran 5p 400n 0 5p
linearize v(bbp) v(bbn)
let cm = (v(bbp) + v(bbn))/2
let n = floor(2.43e9^-1/5p + 0.5)
let area = integ(cm)
let len = length(cm)
let stop = len - 1
let top = len - 1 - n
let mean = (area[n,stop] - area[0,top])/(n*5p)
let tm = time[n,stop]
let before = mean(mean[ floor(140n/5p) - n, floor(150n/5p) - n ])
let final = mean(mean[ floor(380n/5p) - n, floor(400n/5p) - n - 1 ])
let after = mean[ floor(150n/5p) - n, floor(400n/5p) - n - 1 ]
let tafter = tm[ floor(150n/5p) - n, floor(400n/5p) - n - 1 ]
let rise = final - before
if abs(rise) lt 5m
  let fail = 1
end
let overshoot = 100*(vecmax(after) - final)/rise
let outside = abs(after - final) gt 0.02*abs(rise)
let settle = (vecmax(outside*tafter) - 150n)/1n
let risemv = rise*1000

if fail gt 0
  echo "ERROR: a measurement failed"
  quit 1
end
echo "dc_loop_gain_db = $&dcgain"
echo "unity_gain_mhz = $&fumhz"
echo "phase_crossover_mhz = $&f180mhz"
echo "phase_margin_deg = $&pm"
echo "gain_margin_db = $&margin"
echo "step_rise_mv = $&risemv"
echo "step_overshoot_pct = $&overshoot"
echo "step_settle_2pct_ns = $&settle"
quit 0
.endc
.end
