orrery-downmix trim coverage, range run: the whole receiver with the LO on, code 0 then 63

.include spice/coil.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* the receiver bench's leakage tone
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* code 0 until 60 ns, then 63, each bit through a standard cell's output resistance. At ss_cold
* the baseband takes about 45 ns to settle from its start-up level, so each level is read over
* the last 10 ns before the step and before the end.
vcode code 0 pwl(0 0 60n 0 60.1n {dvdd})
rcode5 code d5 1k
rcode4 code d4 1k
rcode3 code d3 1k
rcode2 code d2 1k
rcode1 code d1 1k
rcode0 code d0 1k

vswap swap_drive 0 0
rswap swap_drive swap 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbp) v(bbn)
tran 10p 90n 0 10p
linearize
let vdiff = v(bbp) - v(bbn)
wrdata coverage_range.dat vdiff
* baseband common mode at code 0 (50 to 60 ns), for the threshold run
let vsum = v(bbp) + v(bbn)
let common = 0.5 * mean(vsum[5000,5999])
echo "range_common_mode_v = $&common"
quit 0
.endc
.end
