v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {opin.sym} -400 -280 0 0 {name=p4 lab=IBLNA}
C {opin.sym} -400 -240 0 0 {name=p5 lab=IBMIXI}
C {opin.sym} -400 -200 0 0 {name=p6 lab=IBCMI}
C {opin.sym} -400 -160 0 0 {name=p7 lab=IBDACI}
C {opin.sym} -520 -240 0 0 {name=p11 lab=IBMIXQ}
C {opin.sym} -520 -200 0 0 {name=p12 lab=IBCMQ}
C {opin.sym} -520 -160 0 0 {name=p13 lab=IBDACQ}
C {opin.sym} -400 -120 0 0 {name=p8 lab=VCM}
C {opin.sym} -400 -80 0 0 {name=p9 lab=VBN}
C {opin.sym} -400 -40 0 0 {name=p10 lab=VBP}
T {reference mirror} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MREF L=1 W=10 nf=5 mult=1 ad=1.74 pd=13.74 as=1.74 ps=13.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -220 -400 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -180 -370 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -400 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {five 2 um units} -160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MMIXI L=1 W=62.4 nf=40 mult=1 ad=9.048 pd=74 as=9.5004 ps=77.7 nrd=0.0046 nrs=0.0046 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l15 sig_type=std_logic lab=IBMIXI}
C {lab_pin.sym} -20 -400 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -370 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {297 uA at tt, 37 uA for each of the mixer diode's eight units} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MCMI L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l19 sig_type=std_logic lab=IBCMI}
C {lab_pin.sym} 180 -400 0 0 {name=l20 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 -370 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -400 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {20 uA} 240 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MDACI L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l23 sig_type=std_logic lab=IBDACI}
C {lab_pin.sym} 380 -400 0 0 {name=l24 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 -370 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MLNA L=1 W=10 nf=5 mult=1 ad=1.74 pd=13.74 as=1.74 ps=13.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l27 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 580 -400 0 0 {name=l28 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 -370 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -400 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {LNA source} 600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MPD L=0.25 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -250 0 0 {name=l32 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 620 -220 0 0 {name=l33 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 620 -250 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {L of 0.25 for headroom at ss_cold} 640 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MPL L=0.25 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -250 0 0 {name=l36 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 820 -220 0 0 {name=l37 sig_type=std_logic lab=IBLNA}
C {lab_pin.sym} 820 -250 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {divider, 26 units of 1.1 kohm: VBP at 2, VCM at 8, VBN at 13} -200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -50 0 0 {name=RD0 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -80 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -20 0 0 {name=l40 sig_type=std_logic lab=T1}
C {lab_pin.sym} -220 -50 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -120 -50 0 0 {name=RD1 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 -80 0 0 {name=l42 sig_type=std_logic lab=T1}
C {lab_pin.sym} -120 -20 0 0 {name=l43 sig_type=std_logic lab=T2}
C {lab_pin.sym} -140 -50 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -40 -50 0 0 {name=RD2 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 -80 0 0 {name=l45 sig_type=std_logic lab=T2}
C {lab_pin.sym} -40 -20 0 0 {name=l46 sig_type=std_logic lab=T3}
C {lab_pin.sym} -60 -50 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 40 -50 0 0 {name=RD3 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 -80 0 0 {name=l48 sig_type=std_logic lab=T3}
C {lab_pin.sym} 40 -20 0 0 {name=l49 sig_type=std_logic lab=T4}
C {lab_pin.sym} 20 -50 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -50 0 0 {name=RD4 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -80 0 0 {name=l51 sig_type=std_logic lab=T4}
C {lab_pin.sym} 120 -20 0 0 {name=l52 sig_type=std_logic lab=T5}
C {lab_pin.sym} 100 -50 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -50 0 0 {name=RD5 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -80 0 0 {name=l54 sig_type=std_logic lab=T5}
C {lab_pin.sym} 200 -20 0 0 {name=l55 sig_type=std_logic lab=T6}
C {lab_pin.sym} 180 -50 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 -50 0 0 {name=RD6 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -80 0 0 {name=l57 sig_type=std_logic lab=T6}
C {lab_pin.sym} 280 -20 0 0 {name=l58 sig_type=std_logic lab=T7}
C {lab_pin.sym} 260 -50 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -50 0 0 {name=RD7 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -80 0 0 {name=l60 sig_type=std_logic lab=T7}
C {lab_pin.sym} 360 -20 0 0 {name=l61 sig_type=std_logic lab=T8}
C {lab_pin.sym} 340 -50 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -50 0 0 {name=RD8 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -80 0 0 {name=l63 sig_type=std_logic lab=T8}
C {lab_pin.sym} 440 -20 0 0 {name=l64 sig_type=std_logic lab=T9}
C {lab_pin.sym} 420 -50 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -50 0 0 {name=RD9 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -80 0 0 {name=l66 sig_type=std_logic lab=T9}
C {lab_pin.sym} 520 -20 0 0 {name=l67 sig_type=std_logic lab=T10}
C {lab_pin.sym} 500 -50 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -50 0 0 {name=RD10 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -80 0 0 {name=l69 sig_type=std_logic lab=T10}
C {lab_pin.sym} 600 -20 0 0 {name=l70 sig_type=std_logic lab=T11}
C {lab_pin.sym} 580 -50 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 680 -50 0 0 {name=RD11 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -80 0 0 {name=l72 sig_type=std_logic lab=T11}
C {lab_pin.sym} 680 -20 0 0 {name=l73 sig_type=std_logic lab=T12}
C {lab_pin.sym} 660 -50 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 -50 0 0 {name=RD12 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -80 0 0 {name=l75 sig_type=std_logic lab=T12}
C {lab_pin.sym} 760 -20 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 -50 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -50 0 0 {name=RD13 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -80 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 840 -20 0 0 {name=l79 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 -50 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 -50 0 0 {name=RD14 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -80 0 0 {name=l81 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 -20 0 0 {name=l82 sig_type=std_logic lab=N2}
C {lab_pin.sym} 900 -50 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -50 0 0 {name=RD15 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -80 0 0 {name=l84 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1000 -20 0 0 {name=l85 sig_type=std_logic lab=N3}
C {lab_pin.sym} 980 -50 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -50 0 0 {name=RD16 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -80 0 0 {name=l87 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1080 -20 0 0 {name=l88 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1060 -50 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 -50 0 0 {name=RD17 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -80 0 0 {name=l90 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1160 -20 0 0 {name=l91 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1140 -50 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -50 0 0 {name=RD18 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -80 0 0 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1240 -20 0 0 {name=l94 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 -50 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -50 0 0 {name=RD19 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -80 0 0 {name=l96 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1320 -20 0 0 {name=l97 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1300 -50 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -50 0 0 {name=RD20 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -80 0 0 {name=l99 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1400 -20 0 0 {name=l100 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1380 -50 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1480 -50 0 0 {name=RD21 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -80 0 0 {name=l102 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1480 -20 0 0 {name=l103 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1460 -50 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 -50 0 0 {name=RD22 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -80 0 0 {name=l105 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1560 -20 0 0 {name=l106 sig_type=std_logic lab=P5}
C {lab_pin.sym} 1540 -50 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 -50 0 0 {name=RD23 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -80 0 0 {name=l108 sig_type=std_logic lab=P5}
C {lab_pin.sym} 1640 -20 0 0 {name=l109 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 -50 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1720 -50 0 0 {name=RD24 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -80 0 0 {name=l111 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 -20 0 0 {name=l112 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1700 -50 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -50 0 0 {name=RD25 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -80 0 0 {name=l114 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1800 -20 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -50 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {decoupling} -200 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=CVCM model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l117 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -200 230 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {2 pF} -180 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CVBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l119 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 230 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CVBP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l121 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 230 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {wire loads, estimated at 0.1 fF/um on met1 and met2, 0.06 fF/um on met3} -200 210 0 0 0.3 0.3 {}
C {capa.sym} -200 300 0 0 {name=Cwire_IREF m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 270 0 1 {name=lw1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -200 330 0 1 {name=lwg1 sig_type=std_logic lab=VSS}
T {100 um met1 from the pad} -180 345 0 0 0.2 0.2 {}
C {capa.sym} -20 300 0 0 {name=Cwire_IBLNA m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -20 270 0 1 {name=lw2 sig_type=std_logic lab=IBLNA}
C {lab_pin.sym} -20 330 0 1 {name=lwg2 sig_type=std_logic lab=VSS}
T {150 um met1 to the LNA} 0 345 0 0 0.2 0.2 {}
C {capa.sym} 160 300 0 0 {name=Cwire_IBMIXI m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 270 0 1 {name=lw3 sig_type=std_logic lab=IBMIXI}
C {lab_pin.sym} 160 330 0 1 {name=lwg3 sig_type=std_logic lab=VSS}
T {150 um met1 to core I} 180 345 0 0 0.2 0.2 {}
C {capa.sym} 340 300 0 0 {name=Cwire_IBCMI m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 270 0 1 {name=lw4 sig_type=std_logic lab=IBCMI}
C {lab_pin.sym} 340 330 0 1 {name=lwg4 sig_type=std_logic lab=VSS}
T {150 um met1 to core I} 360 345 0 0 0.2 0.2 {}
C {capa.sym} 520 300 0 0 {name=Cwire_IBDACI m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 270 0 1 {name=lw5 sig_type=std_logic lab=IBDACI}
C {lab_pin.sym} 520 330 0 1 {name=lwg5 sig_type=std_logic lab=VSS}
T {150 um met1 to core I} 540 345 0 0 0.2 0.2 {}
C {capa.sym} 700 300 0 0 {name=Cwire_VCM m=1 value=35f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 270 0 1 {name=lw6 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 700 330 0 1 {name=lwg6 sig_type=std_logic lab=VSS}
T {350 um met1 to both cores and their switch wells} 720 345 0 0 0.2 0.2 {}
C {capa.sym} 880 300 0 0 {name=Cwire_VBN m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 270 0 1 {name=lw7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 330 0 1 {name=lwg7 sig_type=std_logic lab=VSS}
T {300 um met1 to both cores} 900 345 0 0 0.2 0.2 {}
C {capa.sym} 1060 300 0 0 {name=Cwire_VBP m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1060 270 0 1 {name=lw8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 330 0 1 {name=lwg8 sig_type=std_logic lab=VSS}
T {300 um met1 to both cores} 1080 345 0 0 0.2 0.2 {}
C {capa.sym} 1240 300 0 0 {name=Cwire_PDIODE m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 270 0 1 {name=lw9 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 1240 330 0 1 {name=lwg9 sig_type=std_logic lab=VSS}
T {20 um met1 in the LNA mirror} 1260 345 0 0 0.2 0.2 {}
C {capa.sym} 1420 300 0 0 {name=Cwire_T1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1420 270 0 1 {name=lw10 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1420 330 0 1 {name=lwg10 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 1440 345 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=Cwire_T2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 270 0 1 {name=lw11 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1600 330 0 1 {name=lwg11 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 1620 345 0 0 0.2 0.2 {}
C {capa.sym} 1780 300 0 0 {name=Cwire_T3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1780 270 0 1 {name=lw12 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1780 330 0 1 {name=lwg12 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 1800 345 0 0 0.2 0.2 {}
C {capa.sym} 1960 300 0 0 {name=Cwire_T4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1960 270 0 1 {name=lw13 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1960 330 0 1 {name=lwg13 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 1980 345 0 0 0.2 0.2 {}
C {capa.sym} 2140 300 0 0 {name=Cwire_T5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2140 270 0 1 {name=lw14 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2140 330 0 1 {name=lwg14 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 2160 345 0 0 0.2 0.2 {}
C {capa.sym} 2320 300 0 0 {name=Cwire_T6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2320 270 0 1 {name=lw15 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2320 330 0 1 {name=lwg15 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 2340 345 0 0 0.2 0.2 {}
C {capa.sym} 2500 300 0 0 {name=Cwire_T7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 270 0 1 {name=lw16 sig_type=std_logic lab=T7}
C {lab_pin.sym} 2500 330 0 1 {name=lwg16 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 2520 345 0 0 0.2 0.2 {}
C {capa.sym} 2680 300 0 0 {name=Cwire_T8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2680 270 0 1 {name=lw17 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2680 330 0 1 {name=lwg17 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 2700 345 0 0 0.2 0.2 {}
C {capa.sym} 2860 300 0 0 {name=Cwire_T9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2860 270 0 1 {name=lw18 sig_type=std_logic lab=T9}
C {lab_pin.sym} 2860 330 0 1 {name=lwg18 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 2880 345 0 0 0.2 0.2 {}
C {capa.sym} 3040 300 0 0 {name=Cwire_T10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3040 270 0 1 {name=lw19 sig_type=std_logic lab=T10}
C {lab_pin.sym} 3040 330 0 1 {name=lwg19 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 3060 345 0 0 0.2 0.2 {}
C {capa.sym} 3220 300 0 0 {name=Cwire_T11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3220 270 0 1 {name=lw20 sig_type=std_logic lab=T11}
C {lab_pin.sym} 3220 330 0 1 {name=lwg20 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 3240 345 0 0 0.2 0.2 {}
C {capa.sym} 3400 300 0 0 {name=Cwire_T12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 270 0 1 {name=lw21 sig_type=std_logic lab=T12}
C {lab_pin.sym} 3400 330 0 1 {name=lwg21 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 3420 345 0 0 0.2 0.2 {}
C {capa.sym} 3580 300 0 0 {name=Cwire_N1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3580 270 0 1 {name=lw22 sig_type=std_logic lab=N1}
C {lab_pin.sym} 3580 330 0 1 {name=lwg22 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 3600 345 0 0 0.2 0.2 {}
C {capa.sym} 3760 300 0 0 {name=Cwire_N2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3760 270 0 1 {name=lw23 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3760 330 0 1 {name=lwg23 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 3780 345 0 0 0.2 0.2 {}
C {capa.sym} 3940 300 0 0 {name=Cwire_N3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3940 270 0 1 {name=lw24 sig_type=std_logic lab=N3}
C {lab_pin.sym} 3940 330 0 1 {name=lwg24 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 3960 345 0 0 0.2 0.2 {}
C {capa.sym} 4120 300 0 0 {name=Cwire_N4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4120 270 0 1 {name=lw25 sig_type=std_logic lab=N4}
C {lab_pin.sym} 4120 330 0 1 {name=lwg25 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 4140 345 0 0 0.2 0.2 {}
C {capa.sym} 4300 300 0 0 {name=Cwire_P1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4300 270 0 1 {name=lw26 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4300 330 0 1 {name=lwg26 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 4320 345 0 0 0.2 0.2 {}
C {capa.sym} 4480 300 0 0 {name=Cwire_P2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4480 270 0 1 {name=lw27 sig_type=std_logic lab=P2}
C {lab_pin.sym} 4480 330 0 1 {name=lwg27 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 4500 345 0 0 0.2 0.2 {}
C {capa.sym} 4660 300 0 0 {name=Cwire_P3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4660 270 0 1 {name=lw28 sig_type=std_logic lab=P3}
C {lab_pin.sym} 4660 330 0 1 {name=lwg28 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 4680 345 0 0 0.2 0.2 {}
C {capa.sym} 4840 300 0 0 {name=Cwire_P4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4840 270 0 1 {name=lw29 sig_type=std_logic lab=P4}
C {lab_pin.sym} 4840 330 0 1 {name=lwg29 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 4860 345 0 0 0.2 0.2 {}
C {capa.sym} 5020 300 0 0 {name=Cwire_P5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5020 270 0 1 {name=lw30 sig_type=std_logic lab=P5}
C {lab_pin.sym} 5020 330 0 1 {name=lwg30 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 5040 345 0 0 0.2 0.2 {}
C {capa.sym} 5200 300 0 0 {name=Cwire_B1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5200 270 0 1 {name=lw31 sig_type=std_logic lab=B1}
C {lab_pin.sym} 5200 330 0 1 {name=lwg31 sig_type=std_logic lab=VSS}
T {10 um met1 divider link} 5220 345 0 0 0.2 0.2 {}
T {core Q branch} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=MMIXQ L=1 W=62.4 nf=40 mult=1 ad=9.048 pd=74 as=9.5004 ps=77.7 nrd=0.0046 nrs=0.0046 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 0 {name=l200 sig_type=std_logic lab=IBMIXQ}
C {lab_pin.sym} -20 -650 0 0 {name=l201 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -620 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -650 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {as MMIXI} 40 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -650 0 0 {name=MCMQ L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -680 0 0 {name=l204 sig_type=std_logic lab=IBCMQ}
C {lab_pin.sym} 180 -650 0 0 {name=l205 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 -620 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -650 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {as MCMI} 240 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=MDACQ L=1 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -680 0 0 {name=l208 sig_type=std_logic lab=IBDACQ}
C {lab_pin.sym} 380 -650 0 0 {name=l209 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 -620 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -650 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {as MDACI} 440 -670 0 0 0.3 0.3 {}
C {capa.sym} 5380 300 0 0 {name=Cwire_IBMIXQ m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5380 270 0 1 {name=lw32 sig_type=std_logic lab=IBMIXQ}
C {lab_pin.sym} 5380 330 0 1 {name=lwg32 sig_type=std_logic lab=VSS}
T {150 um met1 to core Q} 5400 345 0 0 0.2 0.2 {}
C {capa.sym} 5560 300 0 0 {name=Cwire_IBCMQ m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5560 270 0 1 {name=lw33 sig_type=std_logic lab=IBCMQ}
C {lab_pin.sym} 5560 330 0 1 {name=lwg33 sig_type=std_logic lab=VSS}
T {150 um met1 to core Q} 5580 345 0 0 0.2 0.2 {}
C {capa.sym} 5740 300 0 0 {name=Cwire_IBDACQ m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5740 270 0 1 {name=lw34 sig_type=std_logic lab=IBDACQ}
C {lab_pin.sym} 5740 330 0 1 {name=lwg34 sig_type=std_logic lab=VSS}
T {150 um met1 to core Q} 5760 345 0 0 0.2 0.2 {}
