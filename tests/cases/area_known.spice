* area estimate: a leaf used twice below top, and a drawn reference cell
.subckt leaf A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XM1 A B B
+ B sky130_fd_pr__nfet_01v8 L=0.45 W=4 nf=2
.ends
.subckt top A B
x1 A B leaf
x2 A B leaf
XR1 A B B sky130_fd_pr__res_high_po W=1.2 L=6 mult=1 m=1
.ends
.subckt drawn A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
.ends
