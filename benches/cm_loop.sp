orrery-downmix baseband common-mode loop margins and step response

.include spice/coil.spice
.include spice/core.spice
.include benches/common/environment.spice

.param tstep=100n istep=0 rforce=1

* receiver as in orrery_rx, with the loop open at the core's CMO and CT pins
rantenna port 0 50
xpackage port pad package
xlg pad rfg coil l=9n
xls src 0 coil l=0.5n
xld vdd drn coil l=3n
xlna rfg src drn vdd 0 iblna lna
xcore drn lop lon bbp bbn d5 d4 d3 d2 d1 d0 vcm vbn vbp vdd 0 ibmix ibcm ibdac cmo ct core
xcmp bbp bbn swap clk dout vdd 0 comparator
xbias iref vdd 0 iblna ibmix ibcm ibdac vcm vbn vbp bias

* trim at mid-scale
rcode5 dvdd d5 1k
rcode4 0 d4 1k
rcode3 0 d3 1k
rcode2 0 d2 1k
rcode1 0 d1 1k
rcode0 0 d0 1k
rswap 0 swap 1k

* Loop break: voltage injection, current probe and current injection (also the step)
vinj x cmo dc 0 ac 1
vprobe x ct 0
iinj 0 ct dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+100p} {istep})

* In an operating point the AC-coupled switch gates sit at VBN and VBP and both switches are
* off, which hides Cy from the loop. For the .ac runs the gates are held at the LO-on levels of
* S+ on and S- off, as at any instant with the LO running. The holding resistors are opened
* for the transient.
vhold_gnp hold_gnp vbn {0.47*vdd}
rhold_gnp hold_gnp xcore.xmixer_gnp {rforce}
vhold_gpp vbp hold_gpp {0.43*vdd}
rhold_gpp hold_gpp xcore.xmixer_gpp {rforce}
vhold_gnn vbn hold_gnn {0.47*vdd}
rhold_gnn hold_gnn xcore.xmixer_gnn {rforce}
vhold_gpn hold_gpn vbp {0.43*vdd}
rhold_gpn hold_gpn xcore.xmixer_gpn {rforce}

.control
set num_threads=1
let fail = 0
let dcgain = 0
let fumhz = 0
let f180mhz = 0
let pm = 0
let margin = 0
let predicted = 0
let runs = 0

* loop gain from both injections
* The amplifier's output resistance and the load at CT are both high at low frequency, so
* neither injection alone is exact. Middlebrook's combination of the two is.
save v(cmo) v(x) i(vprobe)
ac dec 40 10k 100g
let tv = -v(cmo)/v(x)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 100g
let ti = -i(vprobe)/(1 + i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dcgain = tdb[0]
let fu = 1e30
let phu = 1e30
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=$&fu
if fu gt 1e29 or phu gt 1e29
  let fail = 1
end
let pm = 180 + phu
let f180 = 1e30
let g180 = 1e30
meas ac f180 when tph=-180 fall=1
meas ac g180 find tdb at=$&f180
if f180 gt 1e29 or g180 gt 1e29
  let fail = 1
end
let margin = -g180
let fumhz = fu/1e6
let f180mhz = f180/1e6

* overshoot that a two-pole loop with this margin would show (damping about PM/100)
let zeta = pm/100
if zeta lt 0.99
  let predicted = 100*exp(-pi*zeta/sqrt(1 - zeta^2))
end

* Closed loop with the LO running, once with a 20 uA step into CT and once without. The
* amplifier's output current answers with -T/(1+T) of the step. The comparator's kickback
* and the LO ripple are the same in both runs, so their difference is the loop's own response.
save i(vprobe)
alter @rhold_gnp[resistance] = 1e12
alter @rhold_gpp[resistance] = 1e12
alter @rhold_gnn[resistance] = 1e12
alter @rhold_gpn[resistance] = 1e12
tran 10p 220n 0 10p
linearize i(vprobe)
let amp = i(vprobe)
set reference = $curplot
let runs = runs + 1

alterparam istep=20u
reset
alter @rhold_gnp[resistance] = 1e12
alter @rhold_gpp[resistance] = 1e12
alter @rhold_gnn[resistance] = 1e12
alter @rhold_gpn[resistance] = 1e12
tran 10p 220n 0 10p
linearize i(vprobe)
let runs = runs + 1
let out = i(vprobe) - {$reference}.amp
let tm = time
let after = out[floor(100n/10p), floor(220n/10p) - 1]
let tafter = tm[floor(100n/10p), floor(220n/10p) - 1]
let before = mean(out[floor(80n/10p), floor(100n/10p)])
let final = mean(out[floor(200n/10p), floor(220n/10p) - 1])
let rise = final - before
if runs lt 2 or abs(rise) lt 5u
  let fail = 1
end
let overshoot = 100*vecmax((after - final)/rise)
let outside = abs(after - final) gt 0.02*abs(rise)
let settle = (vecmax(outside*tafter) - 100n)/1n
let riseua = rise*1e6

if fail gt 0
  echo "ERROR: a measurement failed"
  quit 1
end
echo "dc_loop_gain_db = $&dcgain"
echo "unity_gain_mhz = $&fumhz"
echo "phase_crossover_mhz = $&f180mhz"
echo "phase_margin_deg = $&pm"
echo "gain_margin_db = $&margin"
echo "step_rise_ua = $&riseua"
echo "step_overshoot_pct = $&overshoot"
echo "step_overshoot_from_margin_pct = $&predicted"
echo "step_settle_2pct_ns = $&settle"
quit 0
.endc
.end
