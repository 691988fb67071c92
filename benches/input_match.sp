input_match: S11 over the 2.4 GHz band, with the package, coils and the whole receiver behind them

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* port and package
vport source 0 dc 0 ac 1
rport source port 50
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
save port xrx.drn

op
let drain = v(xrx.drn)
if length(drain) <> 1
  echo "input_match: no operating point"
  quit 1
end

* S11 is 2 v(port) - 1 with a 1 V source behind 50 ohm
ac lin 85 2.4e9 2.4835e9
let s11 = db(2*v(port) - 1)
if length(s11) <> 85
  echo "input_match: band sweep incomplete"
  quit 1
end
let s11_worst = vecmax(s11)
set s11_text = "$&s11_worst"

ac lin 1 2.44e9 2.44e9
let gain = db(v(xrx.drn)/v(port))
if length(gain) <> 1
  echo "input_match: no gain point"
  quit 1
end
set gain_text = "$&gain"

* S11 over 2.3 to 2.6 GHz for the datasheet's plot
ac lin 301 2.3e9 2.6e9
let s11_plot = db(2*v(port) - 1)
if length(s11_plot) <> 301
  echo "input_match: plot sweep incomplete"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata input_match.dat s11_plot

echo "s11_db = $s11_text"
echo "gain_db = $gain_text"
.endc
.end
