* comparator decisions and hold at +-0.2 and +-1 mV, both swap states
.include build/sch/comparator.spice

.param vcm=0.54

* supply and clock, first rising edge at 10 ns
vvdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50

* swap from the digital supply, high for the last four segments
vswap swaps 0 pwl(0 0 320n 0 320.1n {dvdd})
rswap swaps swap 50

* input difference in mV, changed on falling edges every four cycles
vdiff diff 0 pwl(0 0.2 80n 0.2 80.1n -0.2 160n -0.2 160.1n 1 240n 1 240.1n -1
+ 320n -1 320.1n 0.2 400n 0.2 400.1n -0.2 480n -0.2 480.1n 1 560n 1 560.1n -1)
einp inps 0 value={vcm + 0.5e-3 * v(diff)}
einn inns 0 value={vcm - 0.5e-3 * v(diff)}
rinp inps inp 1k
rinn inns inn 1k

xcmp inp inn swap clk dout vdd 0 comparator

.control
set num_threads=1
save v(dout) v(vdd) i(vvdd)
setplot const
let samples = 0
tran 10p 650n

* resample on a 10 ps grid so that samples can be taken by index
linearize v(dout) v(vdd) i(vvdd)
let samples = length(v(dout))
if samples lt 65000
  echo "ERROR: transient stopped at sample $&samples"
  quit 1
end
let dout = v(dout)
let supply = mean(v(vdd))
let low = 0.1 * supply
let high = 0.9 * supply

* expected DOUT per segment, INP above INN unless swapped
let expect = vector(8)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = 1

* 300 ps before each falling and each rising edge of every segment
let hold_errors = 0
let checks = 0
let segment = 0
while segment lt 8
  let k = 0
  while k lt 8
    let index = 8000 * segment + 2000 + 1000 * k - 30
    let level = dout[index]
    if expect[segment] eq 1
      if level lt high
        let hold_errors = hold_errors + 1
      end
    else
      if level gt low
        let hold_errors = hold_errors + 1
      end
    end
    let checks = checks + 1
    let k = k + 1
  end
  let segment = segment + 1
end

* slowest DOUT change, rising edge to 10 or 90 percent
let decision_ns = 0
let segment = 1
while segment lt 8
  if expect[segment] ne expect[segment - 1]
    let start = 8000 * segment + 1000
    let index = start
    let settled = 0
    while settled eq 0
      if expect[segment] eq 1
        if dout[index] gt high
          let settled = 1
        end
      else
        if dout[index] lt low
          let settled = 1
        end
      end
      let index = index + 1
      if index gt start + 1000
        let settled = 1
      end
    end
    let delay = (index - start) * 0.01
    if delay gt decision_ns
      let decision_ns = delay
    end
  end
  let segment = segment + 1
end

* average over 32 whole cycles
let current = i(vvdd)
let idd_ua = -mean(current[1000,64999]) / 1e-6

echo "checks = $&checks"
echo "hold_errors = $&hold_errors"
echo "decision_ns = $&decision_ns"
echo "idd_ua = $&idd_ua"
quit 0
.endc
.end
