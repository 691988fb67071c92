orrery-downmix offset held: the receiver on transistors with the trim code held, LO on, leakage tone

.include spice/coil.spice
.include spice/orrery_rx.spice
.include benches/common/environment.spice

* the receiver bench's leakage tone
.param leak_amplitude=3.7m leak_phase=242
vantenna antenna 0 sin(0 {leak_amplitude} 2.43e9 0 0 {leak_phase})
rantenna antenna port 50
xpackage port pad package

xrx pad lop lon bbp bbn clk d5 d4 d3 d2 d1 d0 swap dout iref vdd 0 orrery_rx

* held code, one bit a line (bit5 to bit0 set by the driver), through a standard cell's output resistance
vcode5 code5 0 {bit5*dvdd}
vcode4 code4 0 {bit4*dvdd}
vcode3 code3 0 {bit3*dvdd}
vcode2 code2 0 {bit2*dvdd}
vcode1 code1 0 {bit1*dvdd}
vcode0 code0 0 {bit0*dvdd}
rcode5 code5 d5 1k
rcode4 code4 d4 1k
rcode3 code3 d3 1k
rcode2 code2 d2 1k
rcode1 code1 d1 1k
rcode0 code0 d0 1k
rswap 0 swap 1k

.control
set num_threads=1
save v(bbp) v(bbn)
let period = 1/2.43e9
let step = period/40
tran $&step 50n 0 $&step
linearize v(bbp) v(bbn)
let vdiff = v(bbp) - v(bbn)

* offset over the last 24 LO periods, after the same start-up as the offset run's code 32
let from = 50n - 24*period
let held = 1e30
meas tran held avg vdiff from=$&from to=50n
if held gt 1e29
  echo "ERROR: the held offset was not measured"
  quit 1
end
echo "held_offset_v = $&held"
quit 0
.endc
.end
