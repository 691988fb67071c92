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

* bit weights, half the differential step of each bit alone
let w0 = (idiff[1] - idiff[0]) / 2e-6
let w1 = (idiff[2] - idiff[0]) / 2e-6
let w2 = (idiff[4] - idiff[0]) / 2e-6
let w3 = (idiff[8] - idiff[0]) / 2e-6
let w4 = (idiff[16] - idiff[0]) / 2e-6
let w5 = (idiff[32] - idiff[0]) / 2e-6
let iu = (idiff[63] - idiff[0]) / 126e-6
let full_scale = (idiff[63] - idiff[0]) / 1e-6
let idiff_low = idiff[0] / 1e-6
let idiff_high = idiff[63] / 1e-6

let weight_errors = 0
if abs(w1 / (2 * w0) - 1) gt 0.25
  let weight_errors = weight_errors + 1
end
if abs(w2 / (2 * w1) - 1) gt 0.25
  let weight_errors = weight_errors + 1
end
if abs(w3 / (2 * w2) - 1) gt 0.25
  let weight_errors = weight_errors + 1
end
if abs(w4 / (2 * w3) - 1) gt 0.25
  let weight_errors = weight_errors + 1
end
if abs(w5 / (2 * w4) - 1) gt 0.25
  let weight_errors = weight_errors + 1
end

* steps of every code, in LSB of 2 Iu
let falls = 0
let dnl_max = 0
let code = 1
while code lt 64
  let dnl = (idiff[code] - idiff[code - 1]) / (2e-6 * iu) - 1
  if dnl lt -1
    let falls = falls + 1
  end
  if abs(dnl) gt dnl_max
    let dnl_max = abs(dnl)
  end
  let code = code + 1
end
let monotonic = 0
if falls eq 0
  if weight_errors eq 0
    let monotonic = 1
  end
end
let idd_ma = mean(idd) / 1e-3
let icm_ua = mean(icm) / 1e-6
let ibdac_v = bias[0]

echo "w0_ua = $&w0"
echo "w1_ua = $&w1"
echo "w2_ua = $&w2"
echo "w3_ua = $&w3"
echo "w4_ua = $&w4"
echo "w5_ua = $&w5"
echo "iu_ua = $&iu"
echo "idiff_low_ua = $&idiff_low"
echo "idiff_high_ua = $&idiff_high"
echo "full_scale_ua = $&full_scale"
echo "dnl_max_lsb = $&dnl_max"
echo "weight_errors = $&weight_errors"
echo "monotonic = $&monotonic"
echo "icm_ua = $&icm_ua"
echo "ibdac_v = $&ibdac_v"
echo "idd_ma = $&idd_ma"
quit 0
.endc
.end
