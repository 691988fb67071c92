* composite switch current shares and on-resistance over the switch-node range

* The mixer is drawn inside the core and not a cell of its own, so its schematic is read here.
.include build/sch/mixer.spice

.param flo=2.43g period={1/flo}
.param swingn=0.8 swingp=0.8

* bias levels at the divider ratios of the bias block
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vdd*8/26}
rvcm vcmsrc vcm 100
vbn vbnsrc 0 {vdd*13/26}
rvbn vbnsrc vbn 100
vbp vbpsrc 0 {vdd*2/26}
rvbp vbpsrc vbp 100

* gate swing with the LO running
iref ibmix 0 50u
riref ibmix 0 1meg
ciref ibmix 0 1p
vlop lopsrc 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
vlon lonsrc 0 pulse({vdd} 0 0 40p 40p {period/2-40p} {period})
rlop lopsrc lop 50
rlon lonsrc lon 50
xlo 0 lop lon bbplo bbnlo vbn vbp vcm vdd 0 ibmix mixer
rbbplo bbplo vcm 1k
rbbnlo bbnlo vcm 1k

* LO held high on LOP (xa) and on LON (xb). The coupled gates are forced to the measured
* swing and the switch node is driven, so that the conducting switch carries DC.
vnode node 0 0.5
xa 0 0 0 bbpa bbna vbn vbp vcm vdd 0 ibmixa mixer
ia ibmixa 0 50u
ria ibmixa 0 1meg
vgnpa xa.gnp 0 {vdd*13/26 + swingn}
vgppa xa.gpp 0 {vdd*2/26 - swingp}
vgnna xa.gnn 0 {vdd*13/26 - swingn}
vgpna xa.gpn 0 {vdd*2/26 + swingp}
vnodea xa.switch node 0
vtesta bbpa node 10m
rholda bbna vcm 1k
xb 0 0 0 bbpb bbnb vbn vbp vcm vdd 0 ibmixb mixer
ib ibmixb 0 50u
rib ibmixb 0 1meg
vgnpb xb.gnp 0 {vdd*13/26 - swingn}
vgppb xb.gpp 0 {vdd*2/26 + swingp}
vgnnb xb.gnn 0 {vdd*13/26 + swingn}
vgpnb xb.gpn 0 {vdd*2/26 - swingp}
vnodeb xb.switch node 0
vtestb bbnb node 10m
rholdb bbpb vcm 1k

.control
set num_threads=1
let swn = 0
let swp = 0
let vc = 0
let swnmv = 0
let swpmv = 0

* coupled LO swing at the gates
save v(xlo.gnp) v(xlo.gpp) v(vcm)
tran 5p 60n 0 5p
let nmax = 1e30
let nmin = 1e30
let pmax = 1e30
let pmin = 1e30
meas tran nmax max v(xlo.gnp) from=50n to=60n
meas tran nmin min v(xlo.gnp) from=50n to=60n
meas tran pmax max v(xlo.gpp) from=50n to=60n
meas tran pmin min v(xlo.gpp) from=50n to=60n
if nmax gt 1e29 or nmin gt 1e29 or pmax gt 1e29 or pmin gt 1e29
  echo "ERROR: a measurement failed"
  quit 1
end
let swn = (nmax - nmin)/2
let swp = (pmax - pmin)/2
let vc = v(vcm)[0]
let swnmv = swn*1000
let swpmv = swp*1000

* both LO states, switch node swept over VCM +- 0.2 V
alterparam swingn=$&swn
alterparam swingp=$&swp
reset
let lo = vc - 0.2
let hi = vc + 0.2
save i(vtesta) i(vtestb) @m.xa.xmnp.msky130_fd_pr__nfet_01v8[id] @m.xb.xmnn.msky130_fd_pr__nfet_01v8[id]
dc vnode $&lo $&hi 0.01
let ia = abs(i(vtesta))
let ib = abs(i(vtestb))
let rona = 10m/ia
let ronb = 10m/ib
let sharena = 100*abs(@m.xa.xmnp.msky130_fd_pr__nfet_01v8[id])/ia
let sharenb = 100*abs(@m.xb.xmnn.msky130_fd_pr__nfet_01v8[id])/ib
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

echo "gate_swing_nmos_mv = $&swnmv"
echo "gate_swing_pmos_mv = $&swpmv"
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
