v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D5}
C {ipin.sym} -400 30 0 0 {name=p2 lab=D4}
C {ipin.sym} -400 60 0 0 {name=p3 lab=D3}
C {ipin.sym} -400 90 0 0 {name=p4 lab=D2}
C {ipin.sym} -400 120 0 0 {name=p5 lab=D1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=D0}
C {iopin.sym} -400 180 0 0 {name=p7 lab=BBP}
C {iopin.sym} -400 210 0 0 {name=p8 lab=BBN}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VSS}
C {iopin.sym} -400 300 0 0 {name=p11 lab=IBDAC}
T {Bias} 0 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MD W=15 L=2 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l12 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 20 -130 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {diode, Iu = 20 uA x 4 / 15} 70 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MR[1:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l16 sig_type=std_logic lab=R[1:0]}
C {lab_pin.sym} 280 -100 0 0 {name=l17 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 320 -130 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {sink bias, two units} 370 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MRS[1:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -30 0 1 {name=l22 sig_type=std_logic lab=R[1:0]}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {steering replica} 370 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MND W=4 L=1 nf=4 mult=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l24 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {sink diode, 2 Iu in 4 fingers} 670 -25 0 0 0.2 0.2 {}
T {To change Iu, change the width of MD only. The sinks are biased from two unit copies and follow.} 0 150 0 0 0.25 0.25 {}
T {Long pfet_01v8 has a high Vt, so IBDAC sits near 0.23 V at ss_cold.} 0 190 0 0 0.25 0.25 {}
T {The units of a bit share one drain node (U0 to U5), so each bit is one source of parallel parts
and its steering pairs switch together. The extraction then merges them into one instance each.} 0 230 0 0 0.25 0.25 {}
T {Sinks of 31.5 Iu} 900 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MKP[6:0] W=9 L=1 nf=9 mult=1 ad=1.45 as=1.45 pd=12.9 ps=12.9 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l28 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 880 0 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {31.5 Iu, 7 x 9 fingers of 1 um like MND,
interleaved with MKN in the layout} 970 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MKN[6:0] W=9 L=1 nf=9 mult=1 ad=1.45 as=1.45 pd=12.9 ps=12.9 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l32 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {matched to MKP, 7 x 9 fingers} 1270 -25 0 0 0.2 0.2 {}
T {Bit 0, 1 unit} 1600 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MIP0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l36 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1580 300 0 0 {name=l37 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1620 270 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MIN0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l40 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1580 400 0 0 {name=l41 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1620 430 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MBP0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 330 0 1 {name=l44 sig_type=std_logic lab=DT0}
C {lab_pin.sym} 1880 300 0 0 {name=l45 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1920 270 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 300 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MBN0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l48 sig_type=std_logic lab=DT0}
C {lab_pin.sym} 1880 400 0 0 {name=l49 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1920 430 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MU0[0:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l52 sig_type=std_logic lab=U0}
C {lab_pin.sym} 1580 -100 0 0 {name=l53 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 1620 -130 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -100 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {unit, 4 / 2 for about 1.2% sigma} 1670 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSP0[0:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l56 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 1580 0 0 0 {name=l57 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1620 -30 0 1 {name=l58 sig_type=std_logic lab=U0}
C {lab_pin.sym} 1620 0 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {short, for headroom at ss_cold} 1670 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MSN0[0:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l60 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1880 0 0 0 {name=l61 sig_type=std_logic lab=DT0}
C {lab_pin.sym} 1920 -30 0 1 {name=l62 sig_type=std_logic lab=U0}
C {lab_pin.sym} 1920 0 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {Bit 1, 2 units} 2400 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MIP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l64 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2380 300 0 0 {name=l65 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2420 270 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 300 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MIN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l68 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2380 400 0 0 {name=l69 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2420 430 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MBP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 330 0 1 {name=l72 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 2680 300 0 0 {name=l73 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2720 270 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 300 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l76 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 2680 400 0 0 {name=l77 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2720 430 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 400 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MU1[1:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l80 sig_type=std_logic lab=U1}
C {lab_pin.sym} 2380 -100 0 0 {name=l81 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 2420 -130 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -100 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MSP1[1:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l84 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 2380 0 0 0 {name=l85 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2420 -30 0 1 {name=l86 sig_type=std_logic lab=U1}
C {lab_pin.sym} 2420 0 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MSN1[1:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l88 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 2680 0 0 0 {name=l89 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 2720 -30 0 1 {name=l90 sig_type=std_logic lab=U1}
C {lab_pin.sym} 2720 0 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {Bit 2, 4 units} 3200 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MIP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l92 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3180 300 0 0 {name=l93 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3220 270 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 300 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MIN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l96 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3180 400 0 0 {name=l97 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3220 430 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 400 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=MBP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l100 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 3480 300 0 0 {name=l101 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3520 270 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 300 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=MBN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l104 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 3480 400 0 0 {name=l105 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3520 430 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 400 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=MU2[3:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -70 0 1 {name=l108 sig_type=std_logic lab=U2}
C {lab_pin.sym} 3180 -100 0 0 {name=l109 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 3220 -130 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -100 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MSP2[3:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l112 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 3180 0 0 0 {name=l113 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3220 -30 0 1 {name=l114 sig_type=std_logic lab=U2}
C {lab_pin.sym} 3220 0 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MSN2[3:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l116 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 3480 0 0 0 {name=l117 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 3520 -30 0 1 {name=l118 sig_type=std_logic lab=U2}
C {lab_pin.sym} 3520 0 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {Bit 3, 8 units} 4000 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=MIP3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 330 0 1 {name=l120 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 3980 300 0 0 {name=l121 sig_type=std_logic lab=D3}
C {lab_pin.sym} 4020 270 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 300 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MIN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l124 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 3980 400 0 0 {name=l125 sig_type=std_logic lab=D3}
C {lab_pin.sym} 4020 430 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 400 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 300 0 0 {name=MBP3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 330 0 1 {name=l128 sig_type=std_logic lab=DT3}
C {lab_pin.sym} 4280 300 0 0 {name=l129 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 4320 270 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 300 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=MBN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 370 0 1 {name=l132 sig_type=std_logic lab=DT3}
C {lab_pin.sym} 4280 400 0 0 {name=l133 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 4320 430 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 400 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -100 0 0 {name=MU3[7:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -70 0 1 {name=l136 sig_type=std_logic lab=U3}
C {lab_pin.sym} 3980 -100 0 0 {name=l137 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 4020 -130 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 -100 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MSP3[7:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l140 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 3980 0 0 0 {name=l141 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 4020 -30 0 1 {name=l142 sig_type=std_logic lab=U3}
C {lab_pin.sym} 4020 0 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=MSN3[7:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 30 0 1 {name=l144 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 4280 0 0 0 {name=l145 sig_type=std_logic lab=DT3}
C {lab_pin.sym} 4320 -30 0 1 {name=l146 sig_type=std_logic lab=U3}
C {lab_pin.sym} 4320 0 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {Bit 4, 16 units} 4800 -250 0 0 0.4 0.4 {}
T {drivers 4 / 2 for 16 steering gates} 4800 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 300 0 0 {name=MIP4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 330 0 1 {name=l148 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 4780 300 0 0 {name=l149 sig_type=std_logic lab=D4}
C {lab_pin.sym} 4820 270 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 300 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MIN4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l152 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 4780 400 0 0 {name=l153 sig_type=std_logic lab=D4}
C {lab_pin.sym} 4820 430 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 400 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5100 300 0 0 {name=MBP4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 330 0 1 {name=l156 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 5080 300 0 0 {name=l157 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 5120 270 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 300 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 400 0 0 {name=MBN4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 370 0 1 {name=l160 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 5080 400 0 0 {name=l161 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 5120 430 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 400 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -100 0 0 {name=MU4[15:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -70 0 1 {name=l164 sig_type=std_logic lab=U4}
C {lab_pin.sym} 4780 -100 0 0 {name=l165 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 4820 -130 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -100 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MSP4[15:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l168 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 4780 0 0 0 {name=l169 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 4820 -30 0 1 {name=l170 sig_type=std_logic lab=U4}
C {lab_pin.sym} 4820 0 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 0 0 0 {name=MSN4[15:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 30 0 1 {name=l172 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 5080 0 0 0 {name=l173 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 5120 -30 0 1 {name=l174 sig_type=std_logic lab=U4}
C {lab_pin.sym} 5120 0 0 1 {name=l175 sig_type=std_logic lab=VDD}
T {Bit 5, 32 units} 5600 -250 0 0 0.4 0.4 {}
T {drivers 8 / 4: DB5 and DT5 carry 32 steering gates and an array-wide track,
so a code edge lands within about 1 ns at ss_cold} 5600 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 300 0 0 {name=MIP5 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 330 0 1 {name=l176 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 5580 300 0 0 {name=l177 sig_type=std_logic lab=D5}
C {lab_pin.sym} 5620 270 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5620 300 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5600 400 0 0 {name=MIN5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l180 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 5580 400 0 0 {name=l181 sig_type=std_logic lab=D5}
C {lab_pin.sym} 5620 430 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 400 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5900 300 0 0 {name=MBP5 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 330 0 1 {name=l184 sig_type=std_logic lab=DT5}
C {lab_pin.sym} 5880 300 0 0 {name=l185 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 5920 270 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5920 300 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5900 400 0 0 {name=MBN5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 370 0 1 {name=l188 sig_type=std_logic lab=DT5}
C {lab_pin.sym} 5880 400 0 0 {name=l189 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 5920 430 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5920 400 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -100 0 0 {name=MU5[31:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -70 0 1 {name=l192 sig_type=std_logic lab=U5}
C {lab_pin.sym} 5580 -100 0 0 {name=l193 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 5620 -130 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5620 -100 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MSP5[31:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l196 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 5580 0 0 0 {name=l197 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 5620 -30 0 1 {name=l198 sig_type=std_logic lab=U5}
C {lab_pin.sym} 5620 0 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5900 0 0 0 {name=MSN5[31:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 30 0 1 {name=l200 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 5880 0 0 0 {name=l201 sig_type=std_logic lab=DT5}
C {lab_pin.sym} 5920 -30 0 1 {name=l202 sig_type=std_logic lab=U5}
C {lab_pin.sym} 5920 0 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {Dummies} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MDU[39:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 650 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 620 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 650 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {unit dummies, ring around the 13 x 5 array} 70 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=MDS[81:0] W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 680 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 650 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 620 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 650 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {steering dummies, a pair beside each unit dummy
and one beside each reference unit} 370 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MDK[3:0] W=4 L=1 nf=4 mult=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 680 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 650 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 620 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {sink dummies at the row ends, 4 fingers like MND} 970 625 0 0 0.2 0.2 {}
