orrery-downmix LO input load: impedance, parallel R and C, rms current and power at each LO pin with the LO running

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* antenna port terminated, no RF
rantenna port 0 50
xpackage port pad package

xrx pad loip loin loqp loqn bbip bbin bbqp bbqn clk di5 di4 di3 di2 di1 di0 swapi douti
+ dq5 dq4 dq3 dq2 dq1 dq0 swapq doutq iref vdd 0 orrery_rx

* trim at mid-scale on both paths, calibration idle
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
save v(loip) v(loin) v(loqp) v(loqn) i(vlo_i_plus) i(vlo_i_minus) i(vlo_q_plus) i(vlo_q_minus)

let step = 1/2.43e9/60
tran $&step 140n 0 $&step
linearize

* current into each pin
let current_loip = -i(vlo_i_plus)
let current_loin = -i(vlo_i_minus)
let current_loqp = -i(vlo_q_plus)
let current_loqn = -i(vlo_q_minus)

* Read over 20 to 40 ns, R is up to 3% and C 1% off their settled values, and windows from 60 ns
* on agree within 0.6%, so the window opens at 100 ns. It spans 97 whole LO periods.
let omega = 2*pi*2.43e9
let t1 = 100n
let t2 = t1 + 97/2.43e9
let span = t2 - t1
let cosine = cos(omega*time)
let sine = sin(omega*time)

* A figure's unit follows the pin's name, and ngspice would read "$pin_ohm" as one variable.
set ohm = "_ohm"
set deg = "_deg"
set ff = "_ff"
set ma = "_ma"
set mw = "_mw"

foreach pin loip loin loqp loqn
  let voltage = v($pin)
  let current = current_$pin
  let voltage_cos = voltage*cosine
  let voltage_sin = voltage*sine
  let current_cos = current*cosine
  let current_sin = current*sine
  let current_sq = current*current
  let pin_power = voltage*current
  let voltage_re = 1e30
  let voltage_im = 1e30
  let current_re = 1e30
  let current_im = 1e30
  let charge_sq = 1e30
  let energy = 1e30
  meas tran voltage_re integ voltage_cos from=$&t1 to=$&t2
  meas tran voltage_im integ voltage_sin from=$&t1 to=$&t2
  meas tran current_re integ current_cos from=$&t1 to=$&t2
  meas tran current_im integ current_sin from=$&t1 to=$&t2
  meas tran charge_sq integ current_sq from=$&t1 to=$&t2
  meas tran energy integ pin_power from=$&t1 to=$&t2
  if voltage_re gt 1e29 or voltage_im gt 1e29 or current_re gt 1e29 or current_im gt 1e29 or charge_sq gt 1e29 or energy gt 1e29
    echo "ERROR: a measurement failed on $pin"
    quit 1
  end

  * fundamental phasors, the common 2/span left out of both
  let voltage_phasor = voltage_re - j(voltage_im)
  let current_phasor = current_re - j(current_im)
  let admittance = current_phasor/voltage_phasor
  let impedance = voltage_phasor/current_phasor
  let zmag = mag(impedance)
  let zphase = ph(impedance)*180/pi
  let rp = 1/real(admittance)
  let cp = imag(admittance)/omega*1e15
  let irms = sqrt(charge_sq/span)*1000
  let irms_fundamental = mag(current_phasor)*sqrt(2)/span*1000
  let power = energy/span*1000
  echo "zmag_$pin$ohm = $&zmag"
  echo "zphase_$pin$deg = $&zphase"
  echo "rp_$pin$ohm = $&rp"
  echo "cp_$pin$ff = $&cp"
  echo "irms_$pin$ma = $&irms"
  echo "irms_fundamental_$pin$ma = $&irms_fundamental"
  echo "power_$pin$mw = $&power"
end
quit 0
.endc
.end
