orrery-downmix trim coverage, threshold run: a comparator alone, searched by bisection

* supplies, and the calibration clock of the receiver's environment: 50 MHz, 100 ps edges, through
* 50 ohm, first rising edge at 5 ns
vsupply vdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vclock clock_src 0 pulse(0 {dvdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50

* The comparator with its own mismatch draw, on the receiver's clock. Its inputs sit at the
* baseband common mode of the range run (common_mode, set by the driver), 150 ohm a side as the
* baseband with the LO running; vtrial and vtrial_swap are altered between clock cycles.
vtrial trial 0 dc 0
bplus trial_plus 0 v = {common_mode} + 0.5 * v(trial)
bminus trial_minus 0 v = {common_mode} - 0.5 * v(trial)
rplus trial_plus alone_p 150
rminus trial_minus alone_n 150
vtrial_swap trial_swap_drive 0 dc 0
rtrial_swap trial_swap_drive trial_swap 1k
xalone alone_p alone_n trial_swap clk alone_dout vdd 0 comparator

* The search runs under tight tolerances, where KLU fails some samples with timestep too small
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trial record, in the const plot so that it outlives the run's plot
let span = 50m
let trial = vector(28)
let swap_state = vector(28)
let input = vector(28)
let decision = vector(28) * 0 - 1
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

* 14 trials (two ends, then 12 halvings) with SWAP low, one idle cycle for the swap network,
* then 14 with SWAP high. A trial is applied just after a falling clock edge, decided at the next
* rising edge and read at the falling edge after it. The default tolerances move a decision by a
* few mV, so they are tightened.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
save v(alone_dout) v(vdd) v(dvdd)

* Each pause comes at the first step after its time, and the one before is deleted first since it
* stays true. Under the HSPICE compatibility mode that the sign-off sets (ngbehavior=hsa) an
* equal-time stop was missed, and the run went on to its end.
stop when time > 15.2n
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
  delete all
  stop when time > $&stop_time
  resume
end
resume

setplot const
setscale trial
wrdata coverage_thresholds.dat swap_state input decision
quit 0
.endc
.end
