orrery-downmix supply current with the LO on and the calibration idle

.include spice/coil.spice
.include spice/core.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

rantenna port 0 50
xpackage port pad package
xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* trim held at mid-scale, comparator clocked, calibration idle
rcode5 dvdd d5 1k
rcode4 0 d4 1k
rcode3 0 d3 1k
rcode2 0 d2 1k
rcode1 0 d1 1k
rcode0 0 d0 1k
rswap 0 swap 1k

.control
set num_threads=1
save i(vsupply)
tran 10p 60n 0 10p
meas tran supply avg i(vsupply) from=20n to=60n
if supply < 0
  let idd = -1e3 * supply
  echo "idd_ma = $&idd"
else
  echo "error: the supply sinks current"
end
.endc
.end
