input_match: LNA S11 over the 2.4 GHz band, with package, coils and the mixer stand-in
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sch/lna.spice
.include spice/coil.spice

* Mixer stand-in
* Replace with the real mixer once it is merged. The ports match the mixer's, and only RF, VDD,
* VSS and IBMIX are used: Cc into a PMOS follower whose gate sits at VSS through Rb, with its
* current source. Cy is taken to VSS because the switches are not modelled.
.subckt mixer_standin RF LOP LON BBP BBN VBN VBP VCM VDD VSS IBMIX
XCc RF follower_gate sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
XRb follower_gate VSS VSS sky130_fd_pr__res_high_po W=0.35 L=16
XMfollow VSS follower_gate follower_source follower_source sky130_fd_pr__pfet_01v8 L=0.15 W=150 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28
XMsource follower_source IBMIX VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=60 nf=12
+ ad=8.7 as=10.15 pd=63.48 ps=74.06
XMmirror IBMIX IBMIX VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCy follower_source VSS sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
.ends mixer_standin

* Supplies and bias currents
Vlna vdd_lna 0 {vdd}
Vmix vdd_mix 0 {vdd}
Ilna vdd_lna iblna 50u
Rlna vdd_lna iblna 1Meg
Clna vdd_lna iblna 1p
Imix ibmix 0 50u
Rmix ibmix 0 1Meg
Cmix ibmix 0 1p

* Port and package
Vport source 0 dc 0 ac 1
Rport source port 50
Lbond port bond 1n
Rbond bond pad 0.3
Cpad pad 0 150f

* LNA with its coils
XLg pad rfg coil l=9n
XLs src 0 coil l=0.5n
XLd vdd_lna drn coil l=3n
Xlna rfg src drn vdd_lna 0 iblna lna
Xmixer drn 0 0 0 0 0 0 0 vdd_mix 0 ibmix mixer_standin

.control
set num_threads=1
save port drn i(Vlna)

op
let idd = -1000*i(Vlna)
if length(idd) <> 1
  echo "input_match: no operating point"
  quit 1
end
if (idd < 1) or (idd > 20)
  echo "input_match: LNA current out of range"
  quit 1
end
set idd_text = "$&idd"

* S11 is 2 v(port) - 1 with a 1 V source behind 50 ohm
ac lin 85 2.4e9 2.4835e9
let s11 = db(2*v(port) - 1)
let s11_worst = vecmax(s11)
if length(s11) <> 85
  echo "input_match: band sweep incomplete"
  quit 1
end
set s11_text = "$&s11_worst"

ac lin 1 2.44e9 2.44e9
let gain = db(v(drn)/v(port))
if length(gain) <> 1
  echo "input_match: no gain point"
  quit 1
end

echo "s11_db = $s11_text"
echo "gain_db = $&gain"
echo "idd_ma = $idd_text"
.endc
.end
