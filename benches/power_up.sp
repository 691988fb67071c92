* baseband common mode after VDD ramps from 0 V with the LO running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sch/bias.spice
.include build/sch/mixer.spice
.include build/sch/bb_load.spice

.param flo=2.43g period={1/flo} tramp=100n

* supply ramp and reference, which comes up with it
vdd vdd 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
iref vdd iref pwl(0 0 10n 0 {10n+tramp} 50u)
riref vdd iref 1meg
ciref vdd iref 1p

* LO, antiphase square waves through 50 ohm, running from the start
vlop lopsrc 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
vlon lonsrc 0 pulse({vdd} 0 0 40p 40p {period/2-40p} {period})
rlop lopsrc lop 50
rlon lonsrc lon 50

* RF input idle, LNA drain tank as a resistance
rrf rf 0 200

* blocks, with resistors for the LNA and trim DAC bias diodes
vbiasmeter vdd vddbias 0
xbias iref vddbias 0 iblna ibmix ibcm ibdac vcm vbn vbp bias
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
save v(bbp) v(bbn) v(vcm) v(vdd) vbiasmeter#branch
tran 10p 600n 0 10p
let cm = (v(bbp) + v(bbn))/2
let tper = 1/2.43e9
let t1 = 560n
let t2 = t1 + 48*tper
let cmavg = 1e30
let vcmavg = 1e30
let vddend = 1e30
let ibias = 1e30
meas tran cmavg avg cm from=$&t1 to=$&t2
meas tran vcmavg avg v(vcm) from=$&t1 to=$&t2
meas tran vddend find v(vdd) at=$&t2
meas tran ibias avg i(vbiasmeter) from=$&t1 to=$&t2
if cmavg gt 1e29 or vcmavg gt 1e29 or vddend gt 1e29 or ibias gt 1e29
  echo "ERROR: a measurement failed"
  quit 1
end
let err = abs(cmavg - vcmavg)*1000
let vcmmv = vcmavg*1000
let biasma = ibias*1000
echo "vcm_mv = $&vcmmv"
echo "bias_supply_ma = $&biasma"
echo "cm_error_mv = $&err"
quit 0
.endc
.end
