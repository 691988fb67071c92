orrery-downmix composite switch on-resistance over the switch-node range, on the core

.include spice/coil.spice
.include spice/core.spice
.include benches/common/environment.spice

* Gate levels of LO state A (LOP high) and B (LON high), filled in from the LO run
.param gnp_level=0 gpp_level=0 gnn_level=0 gpn_level=0
.param rforce=1e12 node_dc=0.5 test_p=0 test_n=0

* the I/Q receiver's blocks around core I, whose switch is measured
rantenna port 0 50
xpackage port pad package
xlg pad rfg coil l=9n
xls src 0 coil l=0.5n
xld vdd drn coil l=3n
xlna rfg src drn vdd 0 iblna lna
xcore drn loip loin bbp bbn d5 d4 d3 d2 d1 d0 vcm vbn vbp vdd 0 ibmix ibcm ibdac cmo cmo core
xcoreq drn loqp loqn bbqp bbqn d5 d4 d3 d2 d1 d0 vcm vbn vbp vdd 0 ibmixq ibcmq ibdacq cmoq cmoq
+ core
xcmp bbp bbn swap clk dout vdd 0 comparator
xcmpq bbqp bbqn swap clk doutq vdd 0 comparator
xbias iref vdd 0 iblna ibmix ibcm ibdac ibmixq ibcmq ibdacq vcm vbn vbp bias

* top-level wire loads as in orrery_rx
cwire_drain_i drn 0 15f
cwire_drain_q drn 0 15f
cwire_loip loip 0 24f
cwire_loin loin 0 24f
cwire_loqp loqp 0 24f
cwire_loqn loqn 0 24f
cchannel_lo_i loip loin 5.9f
cchannel_lo_q loqp loqn 5.9f
cchannel_lo_iq loin loqn 3.1f

* trim at mid-scale on both paths
rcode5 dvdd d5 1k
rcode4 0 d4 1k
rcode3 0 d3 1k
rcode2 0 d2 1k
rcode1 0 d1 1k
rcode0 0 d0 1k
rswap 0 swap 1k

* DC fixture, open (1e12 ohm) during the LO run. The gates take the levels that the LO run
* measured, the switch node is swept, and the conducting switch's output sits 10 mV above it
* while the other output sits on it, so that only the conducting switch carries current.
vgnp force_gnp 0 {gnp_level}
rgnp force_gnp xcore.xmixer_gnp {rforce}
vgpp force_gpp 0 {gpp_level}
rgpp force_gpp xcore.xmixer_gpp {rforce}
vgnn force_gnn 0 {gnn_level}
rgnn force_gnn xcore.xmixer_gnn {rforce}
vgpn force_gpn 0 {gpn_level}
rgpn force_gpn xcore.xmixer_gpn {rforce}
vnode node 0 {node_dc}
vswitch node switch_force 0
rswitch switch_force xcore.xmixer_switch {rforce}
vtestp node test_p_src {-test_p}
rtestp test_p_src bbp {rforce}
vtestn node test_n_src {-test_n}
rtestn test_n_src bbn {rforce}

.control
set num_threads=1
let fail = 0
let tper = 1/2.43e9

* declared here so that the DC runs can read them
let gnp_a = 0
let gnp_b = 0
let gpp_a = 0
let gpp_b = 0
let gnn_a = 0
let gnn_b = 0
let gpn_a = 0
let gpn_b = 0
let vc = 0
let lo = 0
let hi = 0
let swing_n = 0
let swing_p = 0
let peak_n = 0
let peak_p = 0
let dc_gnp = 0
let dc_gpp = 0
let dc_gnn = 0
let dc_gpn = 0
let rona = 0
let ronb = 0
let ia = 0
let ib = 0
let ina = 0
let inb = 0

* gate bias, where each gate's mean settles since no DC flows into it
save v(xcore.xmixer_gnp) v(xcore.xmixer_gpp) v(xcore.xmixer_gnn) v(xcore.xmixer_gpn) v(vcm)
op
let dc_gnp = v(xcore.xmixer_gnp)
let dc_gpp = v(xcore.xmixer_gpp)
let dc_gnn = v(xcore.xmixer_gnn)
let dc_gpn = v(xcore.xmixer_gpn)

* LO run: each gate's level over the second half of each LO half period, from 40 to 60 ns.
* The gate bias (about 10 ns through the gate resistors, more at ss_cold) is still settling
* from the LO's first edge then, so each level is taken about the gate's own mean and moved to
* its settled bias.
tran 2p 60n 40n 2p
linearize v(xcore.xmixer_gnp) v(xcore.xmixer_gpp) v(xcore.xmixer_gnn) v(xcore.xmixer_gpn) v(vcm)
let phase = time - tper*floor(time/tper)
let in_a = (phase ge tper/4)*(phase lt tper/2)
let in_b = phase ge 3*tper/4
if mean(in_a) lt 0.2 or mean(in_b) lt 0.2
  let fail = 1
end
let gnp_a = mean(v(xcore.xmixer_gnp)*in_a)/mean(in_a) - mean(v(xcore.xmixer_gnp)) + dc_gnp
let gnp_b = mean(v(xcore.xmixer_gnp)*in_b)/mean(in_b) - mean(v(xcore.xmixer_gnp)) + dc_gnp
let gpp_a = mean(v(xcore.xmixer_gpp)*in_a)/mean(in_a) - mean(v(xcore.xmixer_gpp)) + dc_gpp
let gpp_b = mean(v(xcore.xmixer_gpp)*in_b)/mean(in_b) - mean(v(xcore.xmixer_gpp)) + dc_gpp
let gnn_a = mean(v(xcore.xmixer_gnn)*in_a)/mean(in_a) - mean(v(xcore.xmixer_gnn)) + dc_gnn
let gnn_b = mean(v(xcore.xmixer_gnn)*in_b)/mean(in_b) - mean(v(xcore.xmixer_gnn)) + dc_gnn
let gpn_a = mean(v(xcore.xmixer_gpn)*in_a)/mean(in_a) - mean(v(xcore.xmixer_gpn)) + dc_gpn
let gpn_b = mean(v(xcore.xmixer_gpn)*in_b)/mean(in_b) - mean(v(xcore.xmixer_gpn)) + dc_gpn
let vc = mean(v(vcm))
let peak_n = (vecmax(v(xcore.xmixer_gnp)) - vecmin(v(xcore.xmixer_gnp)))/2
let peak_p = (vecmax(v(xcore.xmixer_gpp)) - vecmin(v(xcore.xmixer_gpp)))/2
let swing_n = ((gnp_a - gnp_b) + (gnn_b - gnn_a))/4
let swing_p = ((gpp_b - gpp_a) + (gpn_a - gpn_b))/4
if swing_n lt 0.2 or swing_p lt 0.2
  let fail = 1
end
let lo = vc - 0.2
let hi = vc + 0.2

* On-resistance of each state, then the NMOS half alone with the PMOS gate at its off level
alterparam rforce=1m
foreach run 1 2 3 4
  if $run eq 1 or $run eq 3
    alterparam gnp_level=$&gnp_a
    alterparam gnn_level=$&gnn_a
    alterparam gpn_level=$&gpn_a
    alterparam test_p=10m
    alterparam test_n=0
    if $run eq 1
      alterparam gpp_level=$&gpp_a
    else
      alterparam gpp_level=$&gpp_b
    end
  else
    alterparam gnp_level=$&gnp_b
    alterparam gpp_level=$&gpp_b
    alterparam gnn_level=$&gnn_b
    alterparam test_p=0
    alterparam test_n=10m
    if $run eq 2
      alterparam gpn_level=$&gpn_b
    else
      alterparam gpn_level=$&gpn_a
    end
  end
  reset
  save i(vswitch) v(bbp) v(bbn) v(xcore.xmixer_switch)
  dc vnode $&lo $&hi 0.01
  let current = -i(vswitch)
  if $run eq 1
    let rona = (v(bbp) - v(xcore.xmixer_switch))/current
    let ia = current
  end
  if $run eq 2
    let ronb = (v(bbn) - v(xcore.xmixer_switch))/current
    let ib = current
  end
  if $run eq 3
    let ina = current
  end
  if $run eq 4
    let inb = current
  end
end

let sharena = 100*ina/ia
let sharenb = 100*inb/ib
if length(rona) lt 41 or length(ronb) lt 41 or vecmin(rona) le 0 or vecmin(ronb) le 0
  let fail = 1
end
if fail gt 0
  echo "ERROR: a measurement failed"
  quit 1
end
let mid = floor(length(rona)/2)
let last = length(rona) - 1
let ronmax = max(vecmax(rona), vecmax(ronb))
let ronmin = min(vecmin(rona), vecmin(ronb))
let ronmid = (rona[mid] + ronb[mid])/2
let spread = 100*(ronmax - ronmin)/ronmid
let nmin = min(vecmin(sharena), vecmin(sharenb))
let nmax = max(vecmax(sharena), vecmax(sharenb))
let pmin = 100 - nmax
let pmax = 100 - nmin
let nlow = (sharena[0] + sharenb[0])/2
let nhigh = (sharena[last] + sharenb[last])/2
let mismatch = 100*abs(rona[mid] - ronb[mid])/ronmid
let swnmv = swing_n*1000
let swpmv = swing_p*1000
let peaknmv = peak_n*1000
let peakpmv = peak_p*1000

echo "gate_swing_nmos_mv = $&swnmv"
echo "gate_swing_pmos_mv = $&swpmv"
echo "gate_peak_nmos_mv = $&peaknmv"
echo "gate_peak_pmos_mv = $&peakpmv"
echo "vcm_v = $&vc"
echo "ron_vcm_ohm = $&ronmid"
echo "ron_min_ohm = $&ronmin"
echo "ron_max_ohm = $&ronmax"
echo "ron_spread_pct = $&spread"
echo "nmos_share_low_pct = $&nlow"
echo "nmos_share_high_pct = $&nhigh"
echo "nmos_share_min_pct = $&nmin"
echo "nmos_share_max_pct = $&nmax"
echo "pmos_share_min_pct = $&pmin"
echo "pmos_share_max_pct = $&pmax"
echo "state_mismatch_pct = $&mismatch"
quit 0
.endc
.end
