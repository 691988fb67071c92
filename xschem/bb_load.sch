v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BBP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=BBN}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=IBCM}
C {opin.sym} -400 -160 0 0 {name=p7 lab=CMO}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=CT}
T {load and hold} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -400 0 0 {name=RLP W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -430 0 0 {name=l9 sig_type=std_logic lab=BBP}
C {lab_pin.sym} -200 -370 0 0 {name=l10 sig_type=std_logic lab=CT}
C {lab_pin.sym} -220 -400 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {2 kohm, well above the switched Cy} -180 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -100 -400 0 0 {name=RLN W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -430 0 0 {name=l12 sig_type=std_logic lab=BBN}
C {lab_pin.sym} -100 -370 0 0 {name=l13 sig_type=std_logic lab=CT}
C {lab_pin.sym} -120 -400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -250 0 0 {name=CLP model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -280 0 0 {name=l15 sig_type=std_logic lab=BBP}
C {lab_pin.sym} -200 -220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {3 pF} -180 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -250 0 0 {name=CLN model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -280 0 0 {name=l17 sig_type=std_logic lab=BBN}
C {lab_pin.sym} -100 -220 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {common-mode sense} -200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -50 0 0 {name=RSP W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -80 0 0 {name=l19 sig_type=std_logic lab=BBP}
C {lab_pin.sym} -200 -20 0 0 {name=l20 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -220 -50 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {19 kohm, light differential load} -180 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -100 -50 0 0 {name=RSN W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -80 0 0 {name=l22 sig_type=std_logic lab=BBN}
C {lab_pin.sym} -100 -20 0 0 {name=l23 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -120 -50 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {common-mode amplifier} 100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=MBD L=0.25 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -510 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -480 0 0 {name=l26 sig_type=std_logic lab=IBCM}
C {lab_pin.sym} 120 -450 0 0 {name=l27 sig_type=std_logic lab=IBCM}
C {lab_pin.sym} 120 -480 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {L of 0.25: less DIBL than 0.15, lower Vt than 0.5} 140 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MT L=0.25 W=300 nf=60 mult=1 ad=43.5 pd=317.4 as=44.95 ps=327.98 nrd=0.00097 nrs=0.00097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -510 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -480 0 0 {name=l30 sig_type=std_logic lab=IBCM}
C {lab_pin.sym} 320 -450 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -480 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {about 0.5 mA at tt: pair gm for the loop gain against the DAC's 22 kohm} 340 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=MIS L=0.15 W=160 nf=32 mult=1 ad=23.2 pd=169.28 as=24.65 ps=179.86 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -390 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -360 0 0 {name=l34 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 220 -330 0 0 {name=l35 sig_type=std_logic lab=CASS}
C {lab_pin.sym} 220 -360 0 0 {name=l36 sig_type=std_logic lab=TAIL}
T {weak inversion, wells at source for headroom} 240 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -360 0 0 {name=MIR L=0.15 W=160 nf=32 mult=1 ad=23.2 pd=169.28 as=24.65 ps=179.86 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -390 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 430 -360 0 0 {name=l38 sig_type=std_logic lab=REF}
C {lab_pin.sym} 470 -330 0 0 {name=l39 sig_type=std_logic lab=CASR}
C {lab_pin.sym} 470 -360 0 0 {name=l40 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MCS L=0.35 W=320 nf=32 mult=1 ad=46.4 pd=329.28 as=49.3 ps=349.86 nrd=0.0009 nrs=0.0009 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l41 sig_type=std_logic lab=CASS}
C {lab_pin.sym} 180 -260 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -230 0 0 {name=l43 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 220 -260 0 0 {name=l44 sig_type=std_logic lab=CASS}
T {cascode, gate at VSS; L 0.35 for output resistance, W 320 for the pair headroom at 1.62 V} 240 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -260 0 0 {name=MCR L=0.35 W=320 nf=32 mult=1 ad=46.4 pd=329.28 as=49.3 ps=349.86 nrd=0.0009 nrs=0.0009 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -290 0 0 {name=l45 sig_type=std_logic lab=CASR}
C {lab_pin.sym} 430 -260 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -230 0 0 {name=l47 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 470 -260 0 0 {name=l48 sig_type=std_logic lab=CASR}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MLO L=3 W=120 nf=8 mult=1 ad=17.4 pd=122.32 as=21.75 ps=152.9 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 0 {name=l49 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 180 -160 0 0 {name=l50 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 220 -130 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -160 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {L of 3 for output resistance} 240 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -160 0 0 {name=MLD L=3 W=120 nf=8 mult=1 ad=17.4 pd=122.32 as=21.75 ps=152.9 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -190 0 0 {name=l53 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 430 -160 0 0 {name=l54 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 470 -130 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -160 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {input level shift} -200 40 0 0 0.3 0.3 {}
T {Both pair inputs sit at 3/4 of their level, so the tail keeps 250 mV at ss_cold} -200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 150 0 0 {name=RSD W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 120 0 0 {name=l100 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -200 180 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 150 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {28 kohm, 3x RSP parallel RSN} -180 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -100 150 0 0 {name=RRA W=0.69 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 120 0 0 {name=l103 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 180 0 0 {name=l104 sig_type=std_logic lab=REF}
C {lab_pin.sym} -120 150 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=RRB W=0.69 L=270 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 120 0 0 {name=l106 sig_type=std_logic lab=REF}
C {lab_pin.sym} 0 180 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {VCM in the same 1:3 ratio, 3.3 uA} 20 130 0 0 0.3 0.3 {}
