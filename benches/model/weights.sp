orrery-downmix model characterisation: each core's trim DAC DC currents, baseband held at its common mode

.include spice/coil.spice
.include benches/common/environment.spice

* mixer inputs at VDD through Ld, as the LNA drain sits at DC
xld vdd drain coil l=3n

* outputs held at each path's common mode from the offset run (set by the driver)
vbip bips 0 {common_mode_i}
rbip bips bbip 10
vbin bins 0 {common_mode_i}
rbin bins bbin 10
vbqp bqps 0 {common_mode_q}
rbqp bqps bbqp 10
vbqn bqns 0 {common_mode_q}
rbqn bqns bbqn 10

* both cores take the same code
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

* in the receiver's order, so each core keeps its place in the mismatch draw
xcorei drain loip loin bbip bbin di5 di4 di3 di2 di1 di0 vcm vbn vbp vdd 0 ibmixi ibcmi ibdaci
+ cmfbi cmfbi core
xcoreq drain loqp loqn bbqp bbqn dq5 dq4 dq3 dq2 dq1 dq0 vcm vbn vbp vdd 0 ibmixq ibcmq ibdacq
+ cmfbq cmfbq core
xbias iref vdd 0 iblna ibmixi ibcmi ibdaci ibmixq ibcmq ibdacq vcm vbn vbp bias

.control
set num_threads=1
save i(vbip) i(vbin) i(vbqp) i(vbqn) v(dvdd)
setplot const
let level = 0
let idiff_i = 0
let idiff_q = 0

* codes 0, each bit alone, and 48; a failed op leaves const current, where i(vbip) is missing
op
let level = v(dvdd)
foreach code 0 1 2 4 8 16 32 48
  let rest = $code
  let b0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b3 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b4 = rest - 2*floor(rest/2)
  let b5 = floor(rest/2)
  alter vd0 dc = b0*level
  alter vd1 dc = b1*level
  alter vd2 dc = b2*level
  alter vd3 dc = b3*level
  alter vd4 dc = b4*level
  alter vd5 dc = b5*level
  setplot const
  op
  let idiff_i = i(vbip) - i(vbin)
  let idiff_q = i(vbqp) - i(vbqn)
  echo "idiff_i_code$code = $&idiff_i"
  echo "idiff_q_code$code = $&idiff_q"
end
quit 0
.endc
.end
