orrery-downmix supply current of the I/Q receiver with the LO on and the calibration idle

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

rantenna port 0 50
xpackage port pad package
xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* trim held at mid-scale on both paths, comparators clocked, calibration idle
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

.control
set num_threads=1
save i(vsupply) vdd xrx.vddlna xrx.vddi xrx.vddq xrx.vddcmp xrx.vddbias
tran 10p 60n 0 10p

* each block's current from the drop across its rail branch
let lna = (v(vdd) - v(xrx.vddlna))/0.2
let corei = (v(vdd) - v(xrx.vddi))/0.5
let coreq = (v(vdd) - v(xrx.vddq))/0.5
let comparators = (v(vdd) - v(xrx.vddcmp))/2
let bias = (v(vdd) - v(xrx.vddbias))/2
let total = -i(vsupply)

let failed = 0
foreach name lna corei coreq comparators bias total
  let mean_$name = 1e30
  meas tran mean_$name avg $name from=20n to=60n
  if mean_$name gt 1e29
    let failed = 1
  end
end
if failed > 0
  echo "ERROR: a measurement failed"
  quit 1
end
if mean_total <= 0
  echo "ERROR: the supply sinks current"
  quit 1
end

let idd_lna = 1e3*mean_lna
let idd_core_i = 1e3*mean_corei
let idd_core_q = 1e3*mean_coreq
let idd_comparators = 1e3*mean_comparators
let idd_bias = 1e3*mean_bias
let idd = 1e3*mean_total
let idd_rest = idd - idd_lna - idd_core_i - idd_core_q - idd_comparators - idd_bias
echo "idd_lna_ma = $&idd_lna"
echo "idd_core_i_ma = $&idd_core_i"
echo "idd_core_q_ma = $&idd_core_q"
echo "idd_comparators_ma = $&idd_comparators"
echo "idd_bias_ma = $&idd_bias"
echo "idd_rest_ma = $&idd_rest"
echo "idd_ma = $&idd"
quit 0
.endc
.end
