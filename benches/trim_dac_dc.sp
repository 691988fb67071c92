* trim DAC DC bit weights on the core, baseband held at VCM
.include spice/coil.spice
.include spice/core.spice
.include build/sch/bias.spice
.include benches/common/environment.spice

* mixer input at VDD through Ld, as the LNA drain sits at DC
xld vdd drain coil l=3n

* outputs held at 0.3 VDD
vbp bps 0 {0.3*vdd}
rbp bps bbp 10
vbn bns 0 {0.3*vdd}
rbn bns bbn 10

* code bits, set from the control loop
vd5 d5s 0 0
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

xbias iref vdd 0 iblna ibmix ibcm ibdac vcm vbn vbp bias
xcore drain lop lon bbp bbn d5 d4 d3 d2 d1 d0 vcm vbn vbp vdd 0 ibmix ibcm ibdac cmfb cmfb core

.control
set num_threads=1
save i(vbp) i(vbn) i(vsupply) v(dvdd) v(ibdac)

* results live in the const plot, which every op plot can see
setplot const
let idiff = vector(64)
let idd = vector(64) * 0 - 1
let icm = vector(64)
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
  let idiff[code] = i(vbp) - i(vbn)
  let idd[code] = -i(vsupply)
  let icm[code] = i(vbp) + i(vbn)
  let bias[0] = v(ibdac)
  let code = code + 1
end
setplot const

let ok = 64 * mean(idd gt 0)
if ok lt 64
  echo "ERROR: only $&ok of 64 operating points ran"
  quit 1
end

* one row a code for scripts/trim_extract.tcl
echo "code idiff_ua idd_ma icm_ua" > trim_dac_dc.dat
let code = 0
while code lt 64
  let current = idiff[code] / 1e-6
  let supply = idd[code] / 1e-3
  let common = icm[code] / 1e-6
  echo "$&code $&current $&supply $&common" >> trim_dac_dc.dat
  let code = code + 1
end
let ibdac_v = bias[0]
echo "ibdac_v = $&ibdac_v"
quit 0
.endc
.end
