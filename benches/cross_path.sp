orrery-downmix cross-path coupling: each path's filtered comparator input with the other path's code forced

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* the receiver bench's leakage tone
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

* The comparators are held idle, so that each input is read as a plain average with no decision
* in it; the input RC filter ahead of the swap network is what a decision sees.
xrx pad loip loin loqp loqn bbip bbin bbqp bbqn idle_clock di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx
ridle_clock idle_clock 0 50
rswapi 0 swapi 1k
rswapq 0 swapq 1k

* Codes in 30 ns phases after 100 ns of start-up, I and Q:
* 32 32 | 32 0 | 32 63 | 32 32 | 0 32 | 63 32 | 32 32 | 16 16 | 48 48
* Each path is read over the last 24 LO periods of each phase, through a standard cell's output
* resistance on each bit.
vcodei5 codei5 0 pwl(0 {dvdd} 190n {dvdd} 190.1n 0 220n 0 220.1n {dvdd} 280n {dvdd} 280.1n 0
+ 310n 0 310.1n {dvdd})
vcodei4 codei4 0 pwl(0 0 220n 0 220.1n {dvdd} 250n {dvdd} 250.1n 0 280n 0 280.1n {dvdd})
vcodei3 codei3 0 pwl(0 0 220n 0 220.1n {dvdd} 250n {dvdd} 250.1n 0)
vcodei2 codei2 0 pwl(0 0 220n 0 220.1n {dvdd} 250n {dvdd} 250.1n 0)
vcodei1 codei1 0 pwl(0 0 220n 0 220.1n {dvdd} 250n {dvdd} 250.1n 0)
vcodei0 codei0 0 pwl(0 0 220n 0 220.1n {dvdd} 250n {dvdd} 250.1n 0)
rcodei5 codei5 di5 1k
rcodei4 codei4 di4 1k
rcodei3 codei3 di3 1k
rcodei2 codei2 di2 1k
rcodei1 codei1 di1 1k
rcodei0 codei0 di0 1k
vcodeq5 codeq5 0 pwl(0 {dvdd} 100n {dvdd} 100.1n 0 130n 0 130.1n {dvdd} 280n {dvdd} 280.1n 0
+ 310n 0 310.1n {dvdd})
vcodeq4 codeq4 0 pwl(0 0 130n 0 130.1n {dvdd} 160n {dvdd} 160.1n 0 280n 0 280.1n {dvdd})
vcodeq3 codeq3 0 pwl(0 0 130n 0 130.1n {dvdd} 160n {dvdd} 160.1n 0)
vcodeq2 codeq2 0 pwl(0 0 130n 0 130.1n {dvdd} 160n {dvdd} 160.1n 0)
vcodeq1 codeq1 0 pwl(0 0 130n 0 130.1n {dvdd} 160n {dvdd} 160.1n 0)
vcodeq0 codeq0 0 pwl(0 0 130n 0 130.1n {dvdd} 160n {dvdd} 160.1n 0)
rcodeq5 codeq5 dq5 1k
rcodeq4 codeq4 dq4 1k
rcodeq3 codeq3 dq3 1k
rcodeq2 codeq2 dq2 1k
rcodeq1 codeq1 dq1 1k
rcodeq0 codeq0 dq0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xrx.xcmpi.fp) v(xrx.xcmpi.fn) v(xrx.xcmpq.fp) v(xrx.xcmpq.fn)
let period = 1/2.43e9
let step = period/40
tran $&step 340n 0 $&step
linearize v(xrx.xcmpi.fp) v(xrx.xcmpi.fn) v(xrx.xcmpq.fp) v(xrx.xcmpq.fn)
let vcmp_i = v(xrx.xcmpi.fp) - v(xrx.xcmpi.fn)
let vcmp_q = v(xrx.xcmpq.fp) - v(xrx.xcmpq.fn)
wrdata cross_path.dat vcmp_i vcmp_q
.endc
.end
