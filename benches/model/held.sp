orrery-downmix offset held: the I/Q receiver on transistors with each path's code held, LO on, leakage tone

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

* held codes, one bit a line (set by the driver), through a standard cell's output resistance
vcodei5 codei5 0 {bit5_i*dvdd}
vcodei4 codei4 0 {bit4_i*dvdd}
vcodei3 codei3 0 {bit3_i*dvdd}
vcodei2 codei2 0 {bit2_i*dvdd}
vcodei1 codei1 0 {bit1_i*dvdd}
vcodei0 codei0 0 {bit0_i*dvdd}
rcodei5 codei5 di5 1k
rcodei4 codei4 di4 1k
rcodei3 codei3 di3 1k
rcodei2 codei2 di2 1k
rcodei1 codei1 di1 1k
rcodei0 codei0 di0 1k
rswapi 0 swapi 1k
vcodeq5 codeq5 0 {bit5_q*dvdd}
vcodeq4 codeq4 0 {bit4_q*dvdd}
vcodeq3 codeq3 0 {bit3_q*dvdd}
vcodeq2 codeq2 0 {bit2_q*dvdd}
vcodeq1 codeq1 0 {bit1_q*dvdd}
vcodeq0 codeq0 0 {bit0_q*dvdd}
rcodeq5 codeq5 dq5 1k
rcodeq4 codeq4 dq4 1k
rcodeq3 codeq3 dq3 1k
rcodeq2 codeq2 dq2 1k
rcodeq1 codeq1 dq1 1k
rcodeq0 codeq0 dq0 1k
rswapq 0 swapq 1k

.control
set num_threads=1
save v(bbip) v(bbin) v(bbqp) v(bbqn)
* 60 points an LO period, as in the offset run, so the two read alike
let period = 1/2.43e9
let step = period/60
tran $&step 130n 0 $&step
linearize v(bbip) v(bbin) v(bbqp) v(bbqn)
let vdiff_i = v(bbip) - v(bbin)
let vdiff_q = v(bbqp) - v(bbqn)

* offset over 24 LO periods ending at 110 and at 130 ns, as the offset run reads code 32
let from_early = 110n - 24*period
let from = 130n - 24*period
foreach path i q
  let early = 1e30
  let held = 1e30
  meas tran early avg vdiff_$path from=$&from_early to=110n
  meas tran held avg vdiff_$path from=$&from to=130n
  if early gt 1e29 or held gt 1e29
    echo "ERROR: the held offset of path $path was not measured"
    quit 1
  end
  let drift = held - early
  echo "held_offset_v_$path = $&held"
  echo "held_drift_v_$path = $&drift"
end
quit 0
.endc
.end
