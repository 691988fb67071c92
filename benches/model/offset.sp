orrery-downmix model characterisation: offset at code 32 and a code step from 16 to 48, LO on

.include spice/coil.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* the receiver bench's leakage tone
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* Code 32 until 50 ns, 16 until 70 ns, then 48. The steps sit 5 ns after the comparator's rising
* edges (45 and 65 ns), so no step meets a decision. The first 40 ns are start-up, since the
* LO coupling and the baseband common mode still move 15 mV of offset at 30 ns at ss_cold.
vmsb msb 0 pwl(0 {dvdd} 50n {dvdd} 50.1n 0 70n 0 70.1n {dvdd})
vbit4 bit4 0 pwl(0 0 50n 0 50.1n {dvdd})
rcode5 msb d5 1k
rcode4 bit4 d4 1k
rcode3 0 d3 1k
rcode2 0 d2 1k
rcode1 0 d1 1k
rcode0 0 d0 1k
rswap 0 swap 1k

.control
set num_threads=1
save v(bbp) v(bbn)

* 40 points an LO period, so each window and the running mean span whole periods
let period = 1/2.43e9
let step = period/40
tran $&step 90n 0 $&step
linearize v(bbp) v(bbn)
let vdiff = v(bbp) - v(bbn)
let vsum = v(bbp) + v(bbn)

* levels over 24 LO periods before each step and at the end
let window = 24*period
let from32 = 50n - window
let from16 = 70n - window
let from48 = 90n - window
let level32 = 1e30
let level16 = 1e30
let level48 = 1e30
let common = 1e30
meas tran level32 avg vdiff from=$&from32 to=50n
meas tran level16 avg vdiff from=$&from16 to=70n
meas tran level48 avg vdiff from=$&from48 to=90n
meas tran common avg vsum from=$&from32 to=50n
if level32 gt 1e29 or level16 gt 1e29 or level48 gt 1e29 or common gt 1e29
  echo "ERROR: a level was not measured"
  quit 1
end

* pole from the 63 percent point of the one-period running mean after the step at 70 ns
let n = 40
let stop = length(vdiff) - 1
let top = stop - n
let area = integ(vdiff)
let runmean = (area[n,stop] - area[0,top])/(n*step)
let middle = time[0,top] + n*step/2
let target = level16 + 0.632*(level48 - level16)
let crossed = (runmean gt target)*(middle gt 70n)
let crossing = vecmin(middle + 1 - crossed)
if crossing gt 89n
  echo "ERROR: the code step never reached 63 percent"
  quit 1
end
let pole = 1/(2*pi*(crossing - 70n))
let common = common/2

echo "offset_code32_v = $&level32"
echo "level_code16_v = $&level16"
echo "level_code48_v = $&level48"
echo "pole_hz = $&pole"
echo "common_mode_v = $&common"
quit 0
.endc
.end
