* area estimate: a transistor without its width, a resistor the kit rules out, a missing cell
.subckt no_width A B
XM1 A B B B sky130_fd_pr__nfet_01v8 L=0.15 nf=1
.ends
.subckt other_resistor A B
XR1 A B B sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends
.subckt missing_child A B
x1 A B absent
.ends
.subckt drawn A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
.ends
