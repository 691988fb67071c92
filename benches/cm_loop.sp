orrery-downmix baseband common-mode loop margins and step response of the I and Q paths

.include spice/coil.spice
.include spice/core.spice
.include benches/common/environment.spice

.param tstep=60n istep=0 rforce=1

* I/Q receiver as in orrery_rx, with each path's loop open at its core's CMO and CT pins
rantenna port 0 50
xpackage port pad package
xlg pad rfg coil l=9n
xls src 0 coil l=0.5n
xld vddlna drn coil l=3n
xlna rfg src drn vddlna 0 iblna lna
xcorei drn loip loin bbip bbin di5 di4 di3 di2 di1 di0 vcm vbn vbp vddi 0 ibmixi ibcmi ibdaci
+ cmoi cti core
xcoreq drn loqp loqn bbqp bbqn dq5 dq4 dq3 dq2 dq1 dq0 vcm vbn vbp vddq 0 ibmixq ibcmq ibdacq
+ cmoq ctq core
xcmpi bbip bbin swapi clk douti vddcmp 0 comparator
xcmpq bbqp bbqn swapq clk doutq vddcmp 0 comparator
xbias iref vddbias 0 iblna ibmixi ibcmi ibdaci ibmixq ibcmq ibdacq vcm vbn vbp bias
cwire_drain_i drn 0 15f
cwire_drain_q drn 0 15f
cwire_loip loip 0 24f
cwire_loin loin 0 24f
cwire_loqp loqp 0 24f
cwire_loqn loqn 0 24f
cchannel_lo_i loip loin 5.9f
cchannel_lo_q loqp loqn 5.9f
cchannel_lo_iq loin loqn 3.1f
cwire_cmfbi cti 0 2f
cwire_cmfbq ctq 0 2f
rrail_lna vdd vddlna 0.2
rrail_core_i vdd vddi 0.5
rrail_core_q vdd vddq 0.5
rrail_comparators vdd vddcmp 2
rrail_bias vdd vddbias 2

* trim at mid-scale on both paths
rcodei5 dvdd di5 1k
rcodei4 0 di4 1k
rcodei3 0 di3 1k
rcodei2 0 di2 1k
rcodei1 0 di1 1k
rcodei0 0 di0 1k
rswapi 0 swapi 1k
rcodeq5 dvdd dq5 1k
rcodeq4 0 dq4 1k
rcodeq3 0 dq3 1k
rcodeq2 0 dq2 1k
rcodeq1 0 dq1 1k
rcodeq0 0 dq0 1k
rswapq 0 swapq 1k

* Loop breaks: voltage injection, current probe and current injection (also the step). The
* .ac runs drive one path's break at a time, so the other path's loop stays closed.
vinji xi cmoi dc 0 ac 1
vprobei xi cti 0
iinji 0 cti dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+100p} {istep})
vinjq xq cmoq dc 0 ac 0
vprobeq xq ctq 0
iinjq 0 ctq dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+100p} {istep})

* In an operating point the AC-coupled switch gates sit at VBN and VSS and both switches are
* off, which hides Cy from the loop. For the .ac runs the gates are held at the LO-on levels of
* S+ on and S- off, as at any instant with the LO running. The holding resistors are opened
* for the transient.
* Each core has its own holding sources: KLU fails the first time step when one source holds
* a gate of both cores.
vhold_gnp_i hold_gnp_i vbn {0.47*vdd}
vhold_gpp_i 0 hold_gpp_i {0.43*vdd}
vhold_gnn_i vbn hold_gnn_i {0.47*vdd}
vhold_gpn_i hold_gpn_i 0 {0.43*vdd}
rhold_gnp_i hold_gnp_i xcorei.xmixer_gnp {rforce}
rhold_gpp_i hold_gpp_i xcorei.xmixer_gpp {rforce}
rhold_gnn_i hold_gnn_i xcorei.xmixer_gnn {rforce}
rhold_gpn_i hold_gpn_i xcorei.xmixer_gpn {rforce}
vhold_gnp_q hold_gnp_q vbn {0.47*vdd}
vhold_gpp_q 0 hold_gpp_q {0.43*vdd}
vhold_gnn_q vbn hold_gnn_q {0.47*vdd}
vhold_gpn_q hold_gpn_q 0 {0.43*vdd}
rhold_gnp_q hold_gnp_q xcoreq.xmixer_gnp {rforce}
rhold_gpp_q hold_gpp_q xcoreq.xmixer_gpp {rforce}
rhold_gnn_q hold_gnn_q xcoreq.xmixer_gnn {rforce}
rhold_gpn_q hold_gpn_q xcoreq.xmixer_gpn {rforce}

.control
set num_threads=1
let fail = 0
let runs = 0
let dcgain_i = 0
let fumhz_i = 0
let f180mhz_i = 0
let pm_i = 0
let margin_i = 0
let predicted_i = 0
let overshoot_i = 0
let settle_i = 0
let riseua_i = 0
let dcgain_q = 0
let fumhz_q = 0
let f180mhz_q = 0
let pm_q = 0
let margin_q = 0
let predicted_q = 0
let overshoot_q = 0
let settle_q = 0
let riseua_q = 0

* Loop gain of each path in turn from both injections, the other path's loop closed. The
* amplifier's output resistance and the load at CT are both high at low frequency, so neither
* injection alone is exact. Middlebrook's combination of the two is. The overshoot that a
* two-pole loop with this margin would show uses a damping of about PM/100.
* loop of path I
save v(cmoi) v(xi) i(vprobei)
alter @vinji[acmag] = 1
ac dec 40 10k 100g
let tv_i = -v(cmoi)/v(xi)
set voltage_plot = $curplot
alter @vinji[acmag] = 0
alter @iinji[acmag] = 1
ac dec 40 10k 100g
alter @iinji[acmag] = 0
let ti = -i(vprobei)/(1 + i(vprobei))
let tv = {$voltage_plot}.tv_i
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dcgain_i = tdb[0]
let fu = 1e30
let phu = 1e30
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=$&fu
if fu gt 1e29 or phu gt 1e29
  let fail = 1
end
let f180 = 1e30
let g180 = 1e30
meas ac f180 when tph=-180 fall=1
meas ac g180 find tdb at=$&f180
if f180 gt 1e29 or g180 gt 1e29
  let fail = 1
end
let pm_i = 180 + phu
let margin_i = -g180
let fumhz_i = fu/1e6
let f180mhz_i = f180/1e6
let zeta = pm_i/100
if zeta lt 0.99
  let predicted_i = 100*exp(-pi*zeta/sqrt(1 - zeta^2))
end

* loop of path Q
save v(cmoq) v(xq) i(vprobeq)
alter @vinjq[acmag] = 1
ac dec 40 10k 100g
let tv_q = -v(cmoq)/v(xq)
set voltage_plot = $curplot
alter @vinjq[acmag] = 0
alter @iinjq[acmag] = 1
ac dec 40 10k 100g
alter @iinjq[acmag] = 0
let ti = -i(vprobeq)/(1 + i(vprobeq))
let tv = {$voltage_plot}.tv_q
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dcgain_q = tdb[0]
let fu = 1e30
let phu = 1e30
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=$&fu
if fu gt 1e29 or phu gt 1e29
  let fail = 1
end
let f180 = 1e30
let g180 = 1e30
meas ac f180 when tph=-180 fall=1
meas ac g180 find tdb at=$&f180
if f180 gt 1e29 or g180 gt 1e29
  let fail = 1
end
let pm_q = 180 + phu
let margin_q = -g180
let fumhz_q = fu/1e6
let f180mhz_q = f180/1e6
let zeta = pm_q/100
if zeta lt 0.99
  let predicted_q = 100*exp(-pi*zeta/sqrt(1 - zeta^2))
end

* Closed loops with the LO running, once with a 20 uA step into both CT nodes and once without.
* Each amplifier's output current answers with -T/(1+T) of its step. The comparator's kickback
* and the LO ripple are the same in both runs, so their difference is the loops' own response.
save i(vprobei) i(vprobeq)
alter @rhold_gnp_i[resistance] = 1e12
alter @rhold_gpp_i[resistance] = 1e12
alter @rhold_gnn_i[resistance] = 1e12
alter @rhold_gpn_i[resistance] = 1e12
alter @rhold_gnp_q[resistance] = 1e12
alter @rhold_gpp_q[resistance] = 1e12
alter @rhold_gnn_q[resistance] = 1e12
alter @rhold_gpn_q[resistance] = 1e12
tran 10p 160n 0 10p
linearize i(vprobei) i(vprobeq)
let amp_i = i(vprobei)
let amp_q = i(vprobeq)
set reference = $curplot
let runs = runs + 1

alterparam istep=20u
reset
alter @rhold_gnp_i[resistance] = 1e12
alter @rhold_gpp_i[resistance] = 1e12
alter @rhold_gnn_i[resistance] = 1e12
alter @rhold_gpn_i[resistance] = 1e12
alter @rhold_gnp_q[resistance] = 1e12
alter @rhold_gpp_q[resistance] = 1e12
alter @rhold_gnn_q[resistance] = 1e12
alter @rhold_gpn_q[resistance] = 1e12
tran 10p 160n 0 10p
linearize i(vprobei) i(vprobeq)
let runs = runs + 1
let tm = time
let tafter = tm[floor(60n/10p), floor(160n/10p) - 1]
let out = i(vprobei) - {$reference}.amp_i
let after = out[floor(60n/10p), floor(160n/10p) - 1]
let before = mean(out[floor(40n/10p), floor(60n/10p)])
let final = mean(out[floor(140n/10p), floor(160n/10p) - 1])
let rise = final - before
if runs lt 2 or abs(rise) lt 5u
  let fail = 1
end
let overshoot_i = 100*vecmax((after - final)/rise)
let outside = abs(after - final) gt 0.02*abs(rise)
let settle_i = (vecmax(outside*tafter) - 60n)/1n
let riseua_i = rise*1e6

let out = i(vprobeq) - {$reference}.amp_q
let after = out[floor(60n/10p), floor(160n/10p) - 1]
let before = mean(out[floor(40n/10p), floor(60n/10p)])
let final = mean(out[floor(140n/10p), floor(160n/10p) - 1])
let rise = final - before
if runs lt 2 or abs(rise) lt 5u
  let fail = 1
end
let overshoot_q = 100*vecmax((after - final)/rise)
let outside = abs(after - final) gt 0.02*abs(rise)
let settle_q = (vecmax(outside*tafter) - 60n)/1n
let riseua_q = rise*1e6

if fail gt 0
  echo "ERROR: a measurement failed"
  quit 1
end
echo "dc_loop_gain_i_db = $&dcgain_i"
echo "unity_gain_i_mhz = $&fumhz_i"
echo "phase_crossover_i_mhz = $&f180mhz_i"
echo "phase_margin_i_deg = $&pm_i"
echo "gain_margin_i_db = $&margin_i"
echo "step_rise_i_ua = $&riseua_i"
echo "step_overshoot_i_pct = $&overshoot_i"
echo "step_overshoot_from_margin_i_pct = $&predicted_i"
echo "step_settle_2pct_i_ns = $&settle_i"
echo "dc_loop_gain_q_db = $&dcgain_q"
echo "unity_gain_q_mhz = $&fumhz_q"
echo "phase_crossover_q_mhz = $&f180mhz_q"
echo "phase_margin_q_deg = $&pm_q"
echo "gain_margin_q_db = $&margin_q"
echo "step_rise_q_ua = $&riseua_q"
echo "step_overshoot_q_pct = $&overshoot_q"
echo "step_overshoot_from_margin_q_pct = $&predicted_q"
echo "step_settle_2pct_q_ns = $&settle_q"
let pm = min(pm_i, pm_q)
let margin = min(margin_i, margin_q)
echo "phase_margin_deg = $&pm"
echo "gain_margin_db = $&margin"
quit 0
.endc
.end
