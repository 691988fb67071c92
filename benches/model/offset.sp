orrery-downmix model characterisation: each path's offset at code 32 and a code step from 16 to 48, LO on

.include spice/coil.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* the receiver bench's leakage tone
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* Both paths at code 32 until 130 ns, 16 until 150 ns, then 48. The steps sit 5 ns after the
* comparators' rising edges, so no step meets a decision. The baseband still drifts by a few tenths
* of a millivolt at 50 ns at ss_cold, so code 32 is read in two windows, the later one ending at
* 130 ns, and their difference is printed as the drift.
vmsb msb 0 pwl(0 {dvdd} 130n {dvdd} 130.1n 0 150n 0 150.1n {dvdd})
vbit4 bit4 0 pwl(0 0 130n 0 130.1n {dvdd})
rcodei5 msb di5 1k
rcodei4 bit4 di4 1k
rcodei3 0 di3 1k
rcodei2 0 di2 1k
rcodei1 0 di1 1k
rcodei0 0 di0 1k
rswapi 0 swapi 1k
rcodeq5 msb dq5 1k
rcodeq4 bit4 dq4 1k
rcodeq3 0 dq3 1k
rcodeq2 0 dq2 1k
rcodeq1 0 dq1 1k
rcodeq0 0 dq0 1k
rswapq 0 swapq 1k

.control
set num_threads=1
save v(bbip) v(bbin) v(bbqp) v(bbqn)

* 60 points an LO period, so each window and the running mean span whole periods. At tt 30
* points read each level within 0.47 mV of the PULSE LO at 160 points, and the receiver bench
* needed 60 at ss_cold.
let period = 1/2.43e9
let step = period/60
tran $&step 170n 0 $&step
linearize v(bbip) v(bbin) v(bbqp) v(bbqn)
let vdiff_i = v(bbip) - v(bbin)
let vdiff_q = v(bbqp) - v(bbqn)
let vsum_i = v(bbip) + v(bbin)
let vsum_q = v(bbqp) + v(bbqn)

* levels over 24 LO periods: code 32 ending at 110 and 130 ns, then before each step and at the end
let window = 24*period
let from_early = 110n - window
let from32 = 130n - window
let from16 = 150n - window
let from48 = 170n - window
let n = 30
let stop = length(vdiff_i) - 1
let top = stop - n
let middle = time[0,top] + n*step/2
foreach path i q
  let early = 1e30
  let level32 = 1e30
  let level16 = 1e30
  let level48 = 1e30
  let common = 1e30
  meas tran early avg vdiff_$path from=$&from_early to=110n
  meas tran level32 avg vdiff_$path from=$&from32 to=130n
  meas tran level16 avg vdiff_$path from=$&from16 to=150n
  meas tran level48 avg vdiff_$path from=$&from48 to=170n
  meas tran common avg vsum_$path from=$&from32 to=130n
  if early gt 1e29 or level32 gt 1e29 or level16 gt 1e29 or level48 gt 1e29 or common gt 1e29
    echo "ERROR: a level of path $path was not measured"
    quit 1
  end

  * pole from the 63 percent point of the one-period running mean after the step at 150 ns
  let area = integ(vdiff_$path)
  let runmean = (area[n,stop] - area[0,top])/(n*step)
  let target = level16 + 0.632*(level48 - level16)
  let crossed = (runmean gt target)*(middle gt 150n)
  let crossing = vecmin(middle + 1 - crossed)
  if crossing gt 169n
    echo "ERROR: the code step of path $path never reached 63 percent"
    quit 1
  end
  let pole = 1/(2*pi*(crossing - 150n))
  let common = common/2
  let drift = level32 - early

  echo "offset_code32_v_$path = $&level32"
  echo "drift_code32_v_$path = $&drift"
  echo "level_code16_v_$path = $&level16"
  echo "level_code48_v_$path = $&level48"
  echo "pole_hz_$path = $&pole"
  echo "common_mode_v_$path = $&common"
end
quit 0
.endc
.end
