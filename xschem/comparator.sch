v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 60 0 0 {name=p3 lab=SWAP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=CLK}
C {opin.sym} -400 120 0 0 {name=p5 lab=DOUT}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p7 lab=VSS}
T {Input low-pass} 0 -250 0 0 0.4 0.4 {}
T {Placed behind the swap network so that each MIM holds its gate against the pair's kickback. Ahead of it, the gates were fed through the two swap paths and their unequal settling at the decision gave up to 8.6 mV that SWAP did not reverse.} 0 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RP W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l8 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 -70 0 1 {name=l9 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {2.5 kohm} 30 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -100 0 0 {name=CP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -130 0 1 {name=l11 sig_type=std_logic lab=FP}
C {lab_pin.sym} 150 -70 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {0.2 pF} 180 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=RN W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -130 0 1 {name=l13 sig_type=std_logic lab=SN}
C {lab_pin.sym} 300 -70 0 1 {name=l14 sig_type=std_logic lab=FN}
C {lab_pin.sym} 280 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {2.5 kohm} 330 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -100 0 0 {name=CN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 1 {name=l16 sig_type=std_logic lab=FN}
C {lab_pin.sym} 450 -70 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {0.2 pF} 480 -125 0 0 0.2 0.2 {}
T {Swap} 700 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPSW W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l18 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 680 -100 0 0 {name=l19 sig_type=std_logic lab=SWAP}
C {lab_pin.sym} 720 -130 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNSW W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l22 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=SWAP}
C {lab_pin.sym} 720 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 880 -100 0 0 {name=l27 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 920 -70 0 1 {name=l28 sig_type=std_logic lab=SP}
C {lab_pin.sym} 920 -100 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {straight} 970 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l30 sig_type=std_logic lab=SP}
C {lab_pin.sym} 880 0 0 0 {name=l31 sig_type=std_logic lab=SWAP}
C {lab_pin.sym} 920 -30 0 1 {name=l32 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 0 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MSC W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1080 -100 0 0 {name=l35 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 1120 -70 0 1 {name=l36 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1120 -100 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MSD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1080 0 0 0 {name=l39 sig_type=std_logic lab=SWAP}
C {lab_pin.sym} 1120 -30 0 1 {name=l40 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1120 0 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MSE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l42 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1280 -100 0 0 {name=l43 sig_type=std_logic lab=SWAP}
C {lab_pin.sym} 1320 -70 0 1 {name=l44 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1320 -100 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {crossed} 1370 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MSF W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l46 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1280 0 0 0 {name=l47 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 1320 -30 0 1 {name=l48 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1320 0 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MSG W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l50 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1480 -100 0 0 {name=l51 sig_type=std_logic lab=SWAP}
C {lab_pin.sym} 1520 -70 0 1 {name=l52 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1520 -100 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MSH W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l54 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1480 0 0 0 {name=l55 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 1520 -30 0 1 {name=l56 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 0 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {Clock} 0 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPCK W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l58 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 400 0 0 {name=l59 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 370 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNCK W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l62 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 500 0 0 {name=l63 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 530 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {StrongARM} 700 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MT W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 400 0 0 {name=l67 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 370 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {tail, on while CLK is high} 870 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 550 0 0 {name=M1 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 580 0 1 {name=l70 sig_type=std_logic lab=X1}
C {lab_pin.sym} 680 550 0 0 {name=l71 sig_type=std_logic lab=FP}
C {lab_pin.sym} 720 520 0 1 {name=l72 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 550 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {input pair, short for a low Vt, wide for offset} 770 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=M2 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 580 0 1 {name=l74 sig_type=std_logic lab=X2}
C {lab_pin.sym} 880 550 0 0 {name=l75 sig_type=std_logic lab=FN}
C {lab_pin.sym} 920 520 0 1 {name=l76 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 550 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l78 sig_type=std_logic lab=O1}
C {lab_pin.sym} 680 700 0 0 {name=l79 sig_type=std_logic lab=O2}
C {lab_pin.sym} 720 670 0 1 {name=l80 sig_type=std_logic lab=X1}
C {lab_pin.sym} 720 700 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l82 sig_type=std_logic lab=O2}
C {lab_pin.sym} 880 700 0 0 {name=l83 sig_type=std_logic lab=O1}
C {lab_pin.sym} 920 670 0 1 {name=l84 sig_type=std_logic lab=X2}
C {lab_pin.sym} 920 700 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 820 0 1 {name=l86 sig_type=std_logic lab=O1}
C {lab_pin.sym} 680 850 0 0 {name=l87 sig_type=std_logic lab=O2}
C {lab_pin.sym} 720 880 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 850 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 820 0 1 {name=l90 sig_type=std_logic lab=O2}
C {lab_pin.sym} 880 850 0 0 {name=l91 sig_type=std_logic lab=O1}
C {lab_pin.sym} 920 880 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 850 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l94 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 550 0 0 {name=l95 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 580 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 550 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {reset low while CLK is low} 1270 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 520 0 1 {name=l98 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1380 550 0 0 {name=l99 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1420 580 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 550 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l102 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1180 700 0 0 {name=l103 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 730 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l106 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1380 700 0 0 {name=l107 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1420 730 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {Output buffers} 1800 -250 0 0 0.4 0.4 {}
T {The buffers keep the latch state off O1 and O2. Loaded directly, the latch gave a state-dependent offset above 0.2 mV at ss_cold.} 1800 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l110 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 1780 -100 0 0 {name=l111 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1820 -130 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -100 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNB1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l114 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 1780 0 0 0 {name=l115 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1820 30 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l118 sig_type=std_logic lab=O2B}
C {lab_pin.sym} 1980 -100 0 0 {name=l119 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2020 -130 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -100 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNB2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l122 sig_type=std_logic lab=O2B}
C {lab_pin.sym} 1980 0 0 0 {name=l123 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2020 30 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MPB3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l126 sig_type=std_logic lab=R}
C {lab_pin.sym} 2180 -100 0 0 {name=l127 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 2220 -130 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -100 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MNB3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l130 sig_type=std_logic lab=R}
C {lab_pin.sym} 2180 0 0 0 {name=l131 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 2220 30 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MPB4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l134 sig_type=std_logic lab=S}
C {lab_pin.sym} 2380 -100 0 0 {name=l135 sig_type=std_logic lab=O2B}
C {lab_pin.sym} 2420 -130 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -100 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNB4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l138 sig_type=std_logic lab=S}
C {lab_pin.sym} 2380 0 0 0 {name=l139 sig_type=std_logic lab=O2B}
C {lab_pin.sym} 2420 30 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {NOR latch} 1800 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MLA W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l142 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1780 400 0 0 {name=l143 sig_type=std_logic lab=R}
C {lab_pin.sym} 1820 370 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MLB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l146 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 500 0 0 {name=l147 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 470 0 1 {name=l148 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1820 500 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 650 0 0 {name=MLC W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l150 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 650 0 0 {name=l151 sig_type=std_logic lab=R}
C {lab_pin.sym} 1820 680 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 650 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 650 0 0 {name=MLD W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 620 0 1 {name=l154 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1980 650 0 0 {name=l155 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2020 680 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 650 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MLE W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l158 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2180 400 0 0 {name=l159 sig_type=std_logic lab=S}
C {lab_pin.sym} 2220 370 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 400 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MLF W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=l162 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 500 0 0 {name=l163 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 470 0 1 {name=l164 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2220 500 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 650 0 0 {name=MLG W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 620 0 1 {name=l166 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 650 0 0 {name=l167 sig_type=std_logic lab=S}
C {lab_pin.sym} 2220 680 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 650 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 650 0 0 {name=MLH W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l170 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2380 650 0 0 {name=l171 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 680 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 650 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {Output} 2700 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MPOUT W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 430 0 1 {name=l174 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2680 400 0 0 {name=l175 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 370 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 400 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MNOUT W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l178 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2680 500 0 0 {name=l179 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 530 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 500 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 400 0 0 {name=MPDUM W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 430 0 1 {name=l182 sig_type=std_logic lab=QD}
C {lab_pin.sym} 2880 400 0 0 {name=l183 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 370 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 400 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 500 0 0 {name=MNDUM W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l186 sig_type=std_logic lab=QD}
C {lab_pin.sym} 2880 500 0 0 {name=l187 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 530 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 500 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {capa.sym} 3100 450 0 0 {name=CWIRE m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 420 0 1 {name=l190 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 3100 480 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {5 fF, 40 um of met2 to the logic} 3130 425 0 0 0.2 0.2 {}
T {Wire loads} 0 750 0 0 0.4 0.4 {}
C {capa.sym} 0 900 0 0 {name=CWINP m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 1 {name=lw0 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 930 0 1 {name=lw1 sig_type=std_logic lab=VSS}
T {6 fF, 50 um of met2 from the core} 20 960 0 0 0.15 0.15 {}
C {capa.sym} 250 900 0 0 {name=CWINN m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 870 0 1 {name=lw2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 250 930 0 1 {name=lw3 sig_type=std_logic lab=VSS}
T {6 fF, 50 um of met2 from the core} 270 985 0 0 0.15 0.15 {}
C {capa.sym} 500 900 0 0 {name=CWSP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 870 0 1 {name=lw4 sig_type=std_logic lab=SP}
C {lab_pin.sym} 500 930 0 1 {name=lw5 sig_type=std_logic lab=VSS}
T {2 fF, 15 um of met1} 520 960 0 0 0.15 0.15 {}
C {capa.sym} 750 900 0 0 {name=CWSN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 870 0 1 {name=lw6 sig_type=std_logic lab=SN}
C {lab_pin.sym} 750 930 0 1 {name=lw7 sig_type=std_logic lab=VSS}
T {2 fF, 15 um of met1} 770 985 0 0 0.15 0.15 {}
C {capa.sym} 1000 900 0 0 {name=CWFP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 870 0 1 {name=lw8 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1000 930 0 1 {name=lw9 sig_type=std_logic lab=VSS}
T {3 fF, 20 um of met1 to the gate fingers} 1020 960 0 0 0.15 0.15 {}
C {capa.sym} 1250 900 0 0 {name=CWFN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 870 0 1 {name=lw10 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1250 930 0 1 {name=lw11 sig_type=std_logic lab=VSS}
T {3 fF, 20 um of met1 to the gate fingers} 1270 985 0 0 0.15 0.15 {}
C {capa.sym} 1500 900 0 0 {name=CWTAIL m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 870 0 1 {name=lw12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1500 930 0 1 {name=lw13 sig_type=std_logic lab=VSS}
T {3 fF, 20 um of met1} 1520 960 0 0 0.15 0.15 {}
C {capa.sym} 1750 900 0 0 {name=CWX1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 870 0 1 {name=lw14 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1750 930 0 1 {name=lw15 sig_type=std_logic lab=VSS}
T {2 fF, 12 um of met1} 1770 985 0 0 0.15 0.15 {}
C {capa.sym} 2000 900 0 0 {name=CWX2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 870 0 1 {name=lw16 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2000 930 0 1 {name=lw17 sig_type=std_logic lab=VSS}
T {2 fF, 12 um of met1} 2020 960 0 0 0.15 0.15 {}
C {capa.sym} 2250 900 0 0 {name=CWO1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2250 870 0 1 {name=lw18 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2250 930 0 1 {name=lw19 sig_type=std_logic lab=VSS}
T {2 fF, 15 um of met1 and li} 2270 985 0 0 0.15 0.15 {}
C {capa.sym} 2500 900 0 0 {name=CWO2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 870 0 1 {name=lw20 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2500 930 0 1 {name=lw21 sig_type=std_logic lab=VSS}
T {2 fF, 15 um of met1 and li} 2520 960 0 0 0.15 0.15 {}
C {capa.sym} 2750 900 0 0 {name=CWCKB m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 870 0 1 {name=lw22 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2750 930 0 1 {name=lw23 sig_type=std_logic lab=VSS}
T {4 fF, 30 um of met1} 2770 985 0 0 0.15 0.15 {}
