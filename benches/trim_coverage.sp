orrery-downmix trim coverage: half range and pre-calibration offset of the receiver, comparator thresholds alone

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* the receiver bench's leakage tone
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* code 0 until 25 ns, then 63
vcode code 0 pwl(0 0 25n 0 25.1n {dvdd})
rcode5 code d5 1k
rcode4 code d4 1k
rcode3 code d3 1k
rcode2 code d2 1k
rcode1 code d1 1k
rcode0 code d0 1k

vswap swap_drive 0 0
rswap swap_drive swap 1k

* A second comparator with its own mismatch draw, on the receiver's clock, searched alone. Its
* inputs sit at the baseband common mode of the first run, 150 ohm a side as the baseband with the
* LO running; vtrial and vtrial_swap are altered between clock cycles.
.param common_mode={0.3*vdd}
vtrial trial 0 dc 0
bplus trial_plus 0 v = {common_mode} + 0.5 * v(trial)
bminus trial_minus 0 v = {common_mode} - 0.5 * v(trial)
rplus trial_plus alone_p 150
rminus trial_minus alone_n 150
vtrial_swap trial_swap_drive 0 dc 0
rtrial_swap trial_swap_drive trial_swap 1k
xalone alone_p alone_n trial_swap clk alone_dout vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trial record, in the const plot so that it outlives each run's plot
let span = 50m
let trial = vector(28)
let swap_state = vector(28)
let input = vector(28)
let decision = vector(28) * 0 - 1
let common = 0
let cycle = 0
let count = 0
let state = 0
let within = 0
let applied = 0
let first = 0
let below = 0
let above = 0
let value = 0
let level = 0
let stop_time = 0
let out = 0

* first run, LO on
save v(bbp) v(bbn)
tran 10p 45n 0 10p
linearize
let vdiff = v(bbp) - v(bbn)
wrdata coverage_range.dat vdiff
let vsum = v(bbp) + v(bbn)
let common = 0.5 * mean(vsum[1500,2499])
destroy all

* Second run, LO held and tone off: 14 trials (two ends, then 12 halvings) with SWAP low, one
* idle cycle for the swap network, then 14 with SWAP high. A trial is applied just after a falling
* clock edge, decided at the next rising edge and read at the falling edge after it. The default
* tolerances move a decision by a few mV, so they are tightened for this run only.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
alterparam lo_swing=0
alterparam lo_period=1
alterparam leak_amplitude=0
alterparam common_mode = $&common
reset
save v(alone_dout) v(vdd) v(dvdd)
stop when time = 15.2n
tran 20p 620n 0 50p
while cycle lt 30
  if applied eq 1
    let dout = v(alone_dout)
    let supply = v(vdd)
    let out = dout[length(dout) - 1] gt 0.5 * supply[0]
    let decision[count - 1] = out
    if within eq 1
      let first = out
    end
    if within gt 2
      if out eq first
        let below = value
      else
        let above = value
      end
    end
  end
  let applied = 0
  if within eq 14 and state eq 0
    let state = 1
    let within = 0
    let digital = v(dvdd)
    let level = digital[0]
    alter vtrial_swap dc = $&level
  else
    if count lt 28
      if within eq 0
        let value = -span
        let below = -span
        let above = span
      end
      if within eq 1
        let value = span
      end
      if within gt 1
        let value = 0.5 * (below + above)
      end
      alter vtrial dc = $&value
      let trial[count] = count
      let swap_state[count] = state
      let input[count] = value
      let count = count + 1
      let within = within + 1
      let applied = 1
    end
  end
  let cycle = cycle + 1
  let stop_time = 15.2n + 20n * cycle
  stop when time = $&stop_time
  resume
end
resume

setplot const
setscale trial
wrdata coverage_thresholds.dat swap_state input decision
.endc
.end
