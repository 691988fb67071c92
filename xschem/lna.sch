v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inductively degenerated cascode LNA, coils outside} -100 -640 0 0 0.4 0.4 {}
T {DC block} 130 -330 0 0 0.25 0.25 {}
T {input device, 6 mA at tt
126 fingers of 1.33 um} 340 -200 0 0 0.25 0.25 {}
T {cascode, gate at VDD} 340 -320 0 0 0.25 0.25 {}
T {gate-source extra C
lowers the input Q} 530 -210 0 0 0.25 0.25 {}
T {one M1 finger, 1:126
equal finger width keeps one model bin} 740 -210 0 0 0.25 0.25 {}
T {gate feed, about 10 kohm} 930 -210 0 0 0.25 0.25 {}
T {tank damping, about 100 ohm
sets the gain near 19 dB} 530 -410 0 0 0.25 0.25 {}
T {tank C, drain peak at 2.385 GHz with both mixers on DRN} 730 -410 0 0 0.25 0.25 {}
C {devices/iopin.sym} -80 -560 0 0 {name=p1 lab=RFG}
C {devices/iopin.sym} -80 -530 0 0 {name=p2 lab=SRC}
C {devices/iopin.sym} -80 -500 0 0 {name=p3 lab=DRN}
C {devices/iopin.sym} -80 -470 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -80 -440 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -80 -410 0 0 {name=p6 lab=IBLNA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=Cblock model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l1 sig_type=std_logic lab=RFG}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l2 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M1
L=0.15
W=167.58
nf=126
mult=1
ad=24.2991
as=24.6848
pd=204.12
ps=207.36
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l3 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l5 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M2
L=0.15
W=160
nf=32
mult=1
ad=23.2
as=24.65
pd=169.28
ps=179.86
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l7 sig_type=std_logic lab=DRN}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l9 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=Cex model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l12 sig_type=std_logic lab=SRC}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=Mbias
L=0.15
W=1.33
nf=1
mult=1
ad=0.3857
as=0.3857
pd=3.24
ps=3.24
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l13 sig_type=std_logic lab=IBLNA}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l14 sig_type=std_logic lab=IBLNA}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=Rbias
W=0.35
L=9.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l17 sig_type=std_logic lab=IBLNA}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=Rdamp
W=10
L=1.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l21 sig_type=std_logic lab=DRN}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=Ctank model=cap_mim_m3_1 W=20.5 L=20.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l24 sig_type=std_logic lab=DRN}
T {wire loads, estimated at 0.1 fF/um on met1 and met2, 0.06 fF/um on met3} -100 -890 0 0 0.3 0.3 {}
C {devices/capa.sym} -100 -800 0 0 {name=Cwire_RFG m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -100 -830 0 1 {name=lw1 sig_type=std_logic lab=RFG}
C {devices/lab_pin.sym} -100 -770 0 1 {name=lwg1 sig_type=std_logic lab=VSS}
T {50 um met3 from the Lg pad} -80 -755 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 -800 0 0 {name=Cwire_gate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 80 -830 0 1 {name=lw2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 80 -770 0 1 {name=lwg2 sig_type=std_logic lab=VSS}
T {80 um met2 gate bus of M1} 100 -755 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 -800 0 0 {name=Cwire_SRC m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 -830 0 1 {name=lw3 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 260 -770 0 1 {name=lwg3 sig_type=std_logic lab=VSS}
T {80 um 2 um met2 source bus} 280 -755 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 -800 0 0 {name=Cwire_cascode m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 -830 0 1 {name=lw4 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 440 -770 0 1 {name=lwg4 sig_type=std_logic lab=VSS}
T {60 um met1 M1 to M2} 460 -755 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 -800 0 0 {name=Cwire_DRN m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 -830 0 1 {name=lw5 sig_type=std_logic lab=DRN}
C {devices/lab_pin.sym} 620 -770 0 1 {name=lwg5 sig_type=std_logic lab=VSS}
T {120 um met3 to tank and the two cores} 640 -755 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -800 0 0 {name=Cwire_IBLNA m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -830 0 1 {name=lw6 sig_type=std_logic lab=IBLNA}
C {devices/lab_pin.sym} 800 -770 0 1 {name=lwg6 sig_type=std_logic lab=VSS}
T {100 um met1 from bias} 820 -755 0 0 0.2 0.2 {}
