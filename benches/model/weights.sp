orrery-downmix model characterisation: trim DAC DC currents on the core, baseband held at its common mode

.include spice/coil.spice
.include benches/common/environment.spice

* mixer input at VDD through Ld, as the LNA drain sits at DC
xld vdd drain coil l=3n

* outputs held at the receiver's common mode
vbp bps 0 {common_mode}
rbp bps bbp 10
vbn bns 0 {common_mode}
rbn bns bbn 10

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
save i(vbp) i(vbn) v(dvdd)
setplot const
let level = 0
let idiff = 0

* codes 0, each bit alone, and 48; a failed op leaves const current, where i(vbp) is missing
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
  let idiff = i(vbp) - i(vbn)
  echo "idiff_code$code = $&idiff"
end
quit 0
.endc
.end
