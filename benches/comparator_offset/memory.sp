orrery-downmix comparator alone: memory on a fine ramp about each threshold, SWAP low and high

* The composing bench sets common_mode, and centre_plain_mv and centre_swapped_mv, the thresholds
* that its search found with SWAP low and high; each ramp is centred on its own state's threshold.
.param swap_level=0 ramp_step_mv=0.25

* At the default tolerances the simulator's own error moves a decision by 1 to 3 mV, and a fine
* ramp then shows false bands of changes; these hold it well under the 0.25 mV ramp step.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* KLU, which the configuration sets for the extracted core, fails this deck's operating point at
* ss_cold and ff_cold under these tolerances and then stalls in timestep too small; Sparse does not.
.options sparse
vsupply vdd 0 {vdd}

* the receiver environment's clock, rising at 5 and 25 ns
.include benches/common/clock.spice

vswap swap_src 0 {swap_level*dvdd}
rswap swap_src swap 1k

* ramp in mV, one step at each falling edge: 32 steps up from centre - 4 mV, then 32 down
bdiff diff 0 v = {centre_plain_mv + swap_level * (centre_swapped_mv - centre_plain_mv)} + {ramp_step_mv} * (min(floor((time + 5n) / 20n), 65 - floor((time + 5n) / 20n)) - 16)

* baseband as source: 150 ohm a side, about 300 ohm differential with the LO running
bplus plus 0 v = {common_mode} + 0.5e-3 * v(diff)
bminus minus 0 v = {common_mode} - 0.5e-3 * v(diff)
rplus plus inp 150
rminus minus inn 150

xcmp inp inn swap clk dout vdd 0 comparator

.control
set num_threads=1
save v(dout) v(vdd)

* every control vector lives in the const plot, so each run's plot can be dropped
let bands = vector(2)
let state = 0
let index = 0
let count = 0
let before = 0
let after = 0
let first = 0
let last = 0
let level = 0
let change = 0
let decisions = vector(66)
let inputs = vector(66)

* the band between the lowest and highest change on the ramp up and down
while state lt 2
  alterparam swap_level = $&state
  reset
  tran 100p 1.32u 0 100p
  linearize v(dout) v(vdd) v(diff)
  let dout = v(dout)
  let input = v(diff)
  let supply = v(vdd)
  if length(dout) lt 13200
    echo "ERROR: ramp with SWAP at $&state stopped at sample $&count"
    quit 1
  end
  let level = 0.5 * supply[0]
  let count = 0
  while count lt 66
    let index = 200 * count + 147
    let decisions[count] = dout[index] gt level
    let inputs[count] = input[index - 100]
    let count = count + 1
  end
  destroy all
  if decisions[0] eq decisions[32] or decisions[65] eq decisions[33]
    echo "ERROR: with SWAP at $&state no change within 4 mV of the threshold"
    quit 1
  end
  if decisions[0] ne decisions[1] or decisions[31] ne decisions[32] or decisions[33] ne decisions[34] or decisions[64] ne decisions[65]
    echo "ERROR: with SWAP at $&state a change at the end of the ramp: band wider than the ramp"
    quit 1
  end
  let first = 1e3
  let last = -1e3
  let count = 1
  while count lt 66
    if count ne 33 and decisions[count] ne decisions[count - 1]
      let before = inputs[count - 1]
      let after = inputs[count]
      let change = 0.5 * (before + after)
      if change lt first
        let first = change
      end
      if change gt last
        let last = change
      end
    end
    let count = count + 1
  end
  let bands[state] = last - first
  if bands[state] lt 1e-6
    let bands[state] = 0
  end
  let state = state + 1
end

let band = vecmax(bands)
let band_plain = bands[0]
let band_swapped = bands[1]
echo "band_plain_mv = $&band_plain"
echo "band_swapped_mv = $&band_swapped"
echo "band_mv = $&band"
quit 0
.endc
.end
