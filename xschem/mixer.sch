v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=RF}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=LOP}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=LON}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=BBP}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=BBN}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=VCM}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p11 lab=IBMIX}
T {input coupling} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -400 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l12 sig_type=std_logic lab=RF}
C {lab_pin.sym} -200 -370 0 0 {name=l13 sig_type=std_logic lab=GATE}
T {1 pF} -180 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -250 0 0 {name=RB W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -280 0 0 {name=l14 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -200 -220 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -250 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {19 kohm, gate bias at VSS} -180 -270 0 0 0.3 0.3 {}
T {follower and its source} 100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=MBD L=0.25 W=40 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -510 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -480 0 0 {name=l18 sig_type=std_logic lab=IBMIX}
C {lab_pin.sym} 120 -450 0 0 {name=l19 sig_type=std_logic lab=IBMIX}
C {lab_pin.sym} 120 -480 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {eight units of MBS's size, so no single unit's Vt sets the follower current} 140 -530 0 0 0.3 0.3 {}
T {L of 0.25: less DIBL than 0.15, lower Vt than 0.5} 140 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MBS L=0.25 W=310 nf=62 mult=1 ad=44.95 pd=327.98 as=46.4 ps=338.56 nrd=0.0009 nrs=0.0009 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -510 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -480 0 0 {name=l22 sig_type=std_logic lab=IBMIX}
C {lab_pin.sym} 320 -450 0 0 {name=l23 sig_type=std_logic lab=FOLLOW}
C {lab_pin.sym} 320 -480 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {62 units, 2.2 mA at tt} 340 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MF L=0.15 W=400 nf=40 mult=1 ad=58 pd=411.6 as=60.9 ps=432.18 nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l25 sig_type=std_logic lab=FOLLOW}
C {lab_pin.sym} 280 -300 0 0 {name=l26 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 320 -270 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -300 0 0 {name=l28 sig_type=std_logic lab=FOLLOW}
T {width keeps the source near 1.0 V at ss_cold} 340 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CY model=cap_mim_m3_1 W=44 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l29 sig_type=std_logic lab=FOLLOW}
C {lab_pin.sym} 500 -270 0 0 {name=l30 sig_type=std_logic lab=SWITCH}
T {4 pF} 520 -320 0 0 0.3 0.3 {}
T {composite switches} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MNP L=0.15 W=30 nf=6 mult=1 ad=4.35 pd=31.74 as=5.8 ps=42.32 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l31 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 680 -400 0 0 {name=l32 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 720 -370 0 0 {name=l33 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 720 -400 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {28 ohm with its PMOS at tt} 740 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MPP L=0.15 W=120 nf=24 mult=1 ad=17.4 pd=126.96 as=18.85 ps=137.54 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l35 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 680 -250 0 0 {name=l36 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 720 -220 0 0 {name=l37 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 720 -250 0 0 {name=l38 sig_type=std_logic lab=VCM}
T {well at VCM, 4x NMOS for a flat on-resistance} 740 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MNN L=0.15 W=30 nf=6 mult=1 ad=4.35 pd=31.74 as=5.8 ps=42.32 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l39 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1280 -400 0 0 {name=l40 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 1320 -370 0 0 {name=l41 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1320 -400 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=MPN L=0.15 W=120 nf=24 mult=1 ad=17.4 pd=126.96 as=18.85 ps=137.54 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l43 sig_type=std_logic lab=SWITCH}
C {lab_pin.sym} 1280 -250 0 0 {name=l44 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 1320 -220 0 0 {name=l45 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1320 -250 0 0 {name=l46 sig_type=std_logic lab=VCM}
T {well at VCM} 1340 -270 0 0 0.3 0.3 {}
T {LO coupling and gate bias} 700 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CNP model=cap_mim_m3_1 W=22 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l47 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 700 30 0 0 {name=l48 sig_type=std_logic lab=GNP}
T {1.5 pF, about 0.85 V of gate swing} 720 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 700 150 0 0 {name=RGNP W=0.69 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 120 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 180 0 0 {name=l50 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 680 150 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {6.6 kohm, 10 ns with its capacitor} 720 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 0 0 0 {name=CPN model=cap_mim_m3_1 W=22 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 -30 0 0 {name=l52 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 950 30 0 0 {name=l53 sig_type=std_logic lab=GPN}
T {PMOS gates biased at VSS, not VBP: 0.12 V more drive at ss_cold} 970 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 950 150 0 0 {name=RGPN W=0.69 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 120 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 180 0 0 {name=l55 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 930 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CPP model=cap_mim_m3_1 W=22 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l57 sig_type=std_logic lab=LON}
C {lab_pin.sym} 1200 30 0 0 {name=l58 sig_type=std_logic lab=GPP}
C {sky130_fd_pr/res_high_po.sym} 1200 150 0 0 {name=RGPP W=0.69 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 120 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 180 0 0 {name=l60 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1180 150 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=CNN model=cap_mim_m3_1 W=22 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 0 {name=l62 sig_type=std_logic lab=LON}
C {lab_pin.sym} 1450 30 0 0 {name=l63 sig_type=std_logic lab=GNN}
C {sky130_fd_pr/res_high_po.sym} 1450 150 0 0 {name=RGNN W=0.69 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1450 120 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1450 180 0 0 {name=l65 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 1430 150 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {feedthrough dummies} 700 -860 0 0 0.3 0.3 {}
T {Each baseband node sees one shorted dummy pair driven from the opposite LO phase, so the NMOS and PMOS gate charge from LOP and LON balance at every corner} 700 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MDPP L=0.15 W=70 nf=8 mult=1 ad=10.15 pd=72.32 as=12.6875 ps=90.4 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 0 {name=l67 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 680 -700 0 0 {name=l68 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 720 -670 0 0 {name=l69 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 720 -700 0 0 {name=l70 sig_type=std_logic lab=VCM}
T {70: balances the LO-rate ripple at tt, ss and ff (0.58 of the switch)} 740 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MDNP L=0.15 W=17 nf=2 mult=1 ad=2.465 pd=17.58 as=4.93 ps=35.16 nrd=0.017 nrs=0.017 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l71 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 680 -600 0 0 {name=l72 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 720 -570 0 0 {name=l73 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 720 -600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {17: a quarter of its PMOS, as in the switch} 740 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -700 0 0 {name=MDPN L=0.15 W=70 nf=8 mult=1 ad=10.15 pd=72.32 as=12.6875 ps=90.4 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l75 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1280 -700 0 0 {name=l76 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1320 -670 0 0 {name=l77 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1320 -700 0 0 {name=l78 sig_type=std_logic lab=VCM}
T {mirror of MDPP} 1340 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=MDNN L=0.15 W=17 nf=2 mult=1 ad=2.465 pd=17.58 as=4.93 ps=35.16 nrd=0.017 nrs=0.017 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=l79 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1280 -600 0 0 {name=l80 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 1320 -570 0 0 {name=l81 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1320 -600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {mirror of MDNP} 1340 -620 0 0 0.3 0.3 {}
