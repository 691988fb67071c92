* trim DAC DC bit weights on the core, baseband held at VCM
.include spice/coil.spice
.include spice/core.spice
.include build/sch/bias.spice
.include benches/common/environment.spice

* mixer input at VDD through Ld, as the LNA drain sits at DC
xld vdd drain coil l=3n

* outputs held at 0.3 VDD
vbip bips 0 {0.3*vdd}
rbip bips bbip 10
vbin bins 0 {0.3*vdd}
rbin bins bbin 10
vbqp bqps 0 {0.3*vdd}
rbqp bqps bbqp 10
vbqn bqns 0 {0.3*vdd}
rbqn bqns bbqn 10

* code bits, set from the control loop, the same code on both cores
vd5 d5s 0 0
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rdi5 d5s di5 1k
rdi4 d4s di4 1k
rdi3 d3s di3 1k
rdi2 d2s di2 1k
rdi1 d1s di1 1k
rdi0 d0s di0 1k
rdq5 d5s dq5 1k
rdq4 d4s dq4 1k
rdq3 d3s dq3 1k
rdq2 d2s dq2 1k
rdq1 d1s dq1 1k
rdq0 d0s dq0 1k

* in the receiver's order, with its bias block
xcorei drain loip loin bbip bbin di5 di4 di3 di2 di1 di0 vcm vbn vbp vdd 0 ibmixi ibcmi ibdaci
+ cmfbi cmfbi core
xcoreq drain loqp loqn bbqp bbqn dq5 dq4 dq3 dq2 dq1 dq0 vcm vbn vbp vdd 0 ibmixq ibcmq ibdacq
+ cmfbq cmfbq core
xbias iref vdd 0 iblna ibmixi ibcmi ibdaci ibmixq ibcmq ibdacq vcm vbn vbp bias

.control
set num_threads=1
save i(vbip) i(vbin) i(vbqp) i(vbqn) i(vsupply) v(dvdd) v(ibdaci)

* results live in the const plot, which every op plot can see
setplot const
let idiff = vector(64)
let idiff_q = vector(64)
let idd = vector(64) * 0 - 1
let icm = vector(64)
let icm_q = vector(64)
let level = vector(2)
let bias = vector(2)
let code = 0

op
let level[0] = v(dvdd)
while code lt 64
  let rest = code
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b4 = rest - 2 * floor(rest / 2)
  let b5 = floor(rest / 2)
  alter vd0 dc = b0 * level[0]
  alter vd1 dc = b1 * level[0]
  alter vd2 dc = b2 * level[0]
  alter vd3 dc = b3 * level[0]
  alter vd4 dc = b4 * level[0]
  alter vd5 dc = b5 * level[0]

* a failed op leaves const current, where i(vsupply) is missing and idd keeps -1
  setplot const
  op
  let idiff[code] = i(vbip) - i(vbin)
  let idiff_q[code] = i(vbqp) - i(vbqn)
  let idd[code] = -i(vsupply)
  let icm[code] = i(vbip) + i(vbin)
  let icm_q[code] = i(vbqp) + i(vbqn)
  let bias[0] = v(ibdaci)
  let code = code + 1
end
setplot const

let ok = 64 * mean(idd gt 0)
if ok lt 64
  echo "ERROR: only $&ok of 64 operating points ran"
  quit 1
end

* one row a code and a record a core for scripts/trim_extract.tcl; the supply is both cores'
echo "code idiff_ua idd_ma icm_ua" > trim_dac_dc_i.dat
echo "code idiff_ua idd_ma icm_ua" > trim_dac_dc_q.dat
let code = 0
while code lt 64
  let current = idiff[code] / 1e-6
  let current_q = idiff_q[code] / 1e-6
  let supply = idd[code] / 1e-3
  let common = icm[code] / 1e-6
  let common_q = icm_q[code] / 1e-6
  echo "$&code $&current $&supply $&common" >> trim_dac_dc_i.dat
  echo "$&code $&current_q $&supply $&common_q" >> trim_dac_dc_q.dat
  let code = code + 1
end
let ibdac_v = bias[0]
echo "ibdac_v = $&ibdac_v"
quit 0
.endc
.end
