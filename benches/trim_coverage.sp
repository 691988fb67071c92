orrery-downmix trim coverage: half range, pre-calibration offset and comparator thresholds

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

* First run, LO on: code 0 until 25 ns, then 63
vcode code 0 pwl(0 0 25n 0 25.1n {dvdd})
rcode5 code d5 1k
rcode4 code d4 1k
rcode3 code d3 1k
rcode2 code d2 1k
rcode1 code d1 1k
rcode0 code d0 1k

* Second run, LO held and tone off (a held pulse source still breaks the time step at every edge,
* so its period is stretched too): the baseband is forced through 1 ohm to a differential ramp of
* -40 to +40 mV about the common mode, 2.5 mV a clock cycle, once with SWAP low and once with SWAP
* high. The comparator's input is read back from BBP and BBN, so the DAC and load currents through
* the forcing resistors do not matter. The forcing resistors are 1 Gohm in the first run.
.param force=1G ramp_start=20n ramp_length=640n
vswap swap_drive 0 pwl(0 0 {ramp_start+ramp_length} 0 {ramp_start+ramp_length+0.1n} {dvdd})
rswap swap_drive swap 1k
vramp ramp 0 pwl(0 -40m {ramp_start} -40m {ramp_start+ramp_length} 40m {ramp_start+ramp_length+1n} -40m
+ {ramp_start+2*ramp_length+1n} 40m)
bforce_plus force_plus 0 v = {0.3*vdd} + 0.5*v(ramp)
bforce_minus force_minus 0 v = {0.3*vdd} - 0.5*v(ramp)
rforce_plus force_plus bbp {force}
rforce_minus force_minus bbn {force}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbp) v(bbn)
tran 10p 45n 0 10p
linearize
let vdiff = v(bbp) - v(bbn)
wrdata coverage_range.dat vdiff

alterparam force=1
alterparam lo_swing=0
alterparam lo_period=1
alterparam leak_amplitude=0
reset
save v(bbp) v(bbn) v(clk) v(swap) v(dout)
tran 50p 1.34u 0 200p
linearize
let vforced = v(bbp) - v(bbn)
let clk = v(clk)
let swap = v(swap)
let dout = v(dout)
wrdata coverage_thresholds.dat vforced clk swap dout
.endc
.end
