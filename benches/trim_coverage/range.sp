orrery-downmix trim coverage, range run: the whole I/Q receiver with the LO on, path I at code 0 then 63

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

* Path I at code 0 until 60 ns, then 63, each bit through a standard cell's output resistance. At
* ss_cold the baseband takes about 45 ns to settle from its start-up level, so each level is read
* over the last 10 ns before the step and before the end. Path Q is held at mid-scale, since the
* two cores are one cell with independent mismatch draws and the sampled row covers one of them.
vcode code 0 pwl(0 0 60n 0 60.1n {dvdd})
rcodei5 code di5 1k
rcodei4 code di4 1k
rcodei3 code di3 1k
rcodei2 code di2 1k
rcodei1 code di1 1k
rcodei0 code di0 1k
rswapi 0 swapi 1k
rcodeq5 dvdd dq5 1k
rcodeq4 0 dq4 1k
rcodeq3 0 dq3 1k
rcodeq2 0 dq2 1k
rcodeq1 0 dq1 1k
rcodeq0 0 dq0 1k
rswapq 0 swapq 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbip) v(bbin)

* 60 points an LO period, as in the offset run of the model
let step = 1/2.43e9/60
tran $&step 90n 0 $&step
linearize
let vdiff = v(bbip) - v(bbin)
wrdata coverage_range.dat vdiff
* baseband common mode at code 0 (50 to 60 ns), for the threshold run
let vsum = v(bbip) + v(bbin)
let common = 1e30
meas tran common avg vsum from=50n to=60n
if common gt 1e29
  echo "ERROR: the common mode was not measured"
  quit 1
end
let common = 0.5 * common
echo "range_common_mode_v = $&common"
quit 0
.endc
.end
