orrery-downmix comparator alone: thresholds by bisection with SWAP low and high

* The composing bench sets common_mode, the input common mode of the search
.param trial_mv=0 previous_mv=0 swap_level=0

* At the default tolerances the simulator's own error moves a decision by 1 to 3 mV. Under these
* tolerances the step control resolves the regeneration by itself, so the step ceiling is 100 ps;
* a 20 ps ceiling took twice as long and moved a threshold by one bisection step at most.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* KLU, which the configuration sets for the extracted core, fails this deck's operating point at
* ss_cold and ff_cold under these tolerances and then stalls in timestep too small; Sparse does not.
.options sparse
vsupply vdd 0 {vdd}

* the receiver environment's clock, rising at 5 and 25 ns
.include benches/common/clock.spice

vswap swap_src 0 {swap_level*dvdd}
rswap swap_src swap 1k

* input difference in mV: the previous trial until the falling edge at 15 ns, then this trial
vdiff trial 0 pwl(0 {previous_mv} 15n {previous_mv} 15.1n {trial_mv})

* baseband as source: 150 ohm a side, about 300 ohm differential with the LO running
bplus plus 0 v = {common_mode} + 0.5e-3 * v(trial)
bminus minus 0 v = {common_mode} - 0.5e-3 * v(trial)
rplus plus inp 150
rminus minus inn 150

xcmp inp inn swap clk dout vdd 0 comparator

.control
set num_threads=1
save v(dout) v(vdd)

* every control vector lives in the const plot, so each run's plot can be dropped
let span = 60
let trials = 0
let thresholds = vector(2)
let brackets = vector(2)
let state = 0
let ends = vector(2)
let end = 0
let trial = 0
let previous = 0
let below = 0
let above = 0
let step = 0
let decision = 0
while state lt 2
  alterparam swap_level = $&state

  * decisions at both ends of the span, each after the other end's
  let end = 0
  while end lt 2
    let trial = (2 * end - 1) * span
    let previous = -trial
    alterparam trial_mv = $&trial
    alterparam previous_mv = $&previous
    reset
    tran 20p 34.8n 0 100p
    let dout = v(dout)
    let supply = v(vdd)
    let ends[end] = dout[length(dout) - 1] gt 0.5 * supply[0]
    destroy all
    let trials = trials + 1
    let end = end + 1
  end
  if ends[0] eq ends[1]
    echo "ERROR: with SWAP at $&state DOUT is the same at -$&span and +$&span mV"
    quit 1
  end
  if ends[1] ne 1 - state
    echo "ERROR: with SWAP at $&state DOUT falls as the input rises: polarity reversed"
    quit 1
  end

  * bisection, each trial decided right after the one before
  let below = -span
  let above = span
  let previous = above
  let step = 0
  while step lt 12
    let trial = 0.5 * (below + above)
    alterparam trial_mv = $&trial
    alterparam previous_mv = $&previous
    reset
    tran 20p 34.8n 0 100p
    let dout = v(dout)
    let supply = v(vdd)
    let decision = dout[length(dout) - 1] gt 0.5 * supply[0]
    destroy all
    if decision eq ends[0]
      let below = trial
    else
      let above = trial
    end
    let previous = trial
    let trials = trials + 1
    let step = step + 1
  end
  let thresholds[state] = 0.5 * (below + above)
  let brackets[state] = above - below
  let state = state + 1
end

let plain = thresholds[0]
let swapped = thresholds[1]
let resolution = vecmax(brackets)
let nonreversing = abs(0.5 * (plain + swapped))
echo "trials = $&trials"
echo "span_mv = $&span"
echo "threshold_plain_mv = $&plain"
echo "threshold_swapped_mv = $&swapped"
echo "nonreversing_mv = $&nonreversing"
echo "resolution_mv = $&resolution"
quit 0
.endc
.end
