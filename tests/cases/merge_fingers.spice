* Written for tests/test_merge.tcl in the form of Magic's extraction: three fingers of one PMOS
* (the middle one drawn drain for source), a shorted dummy, a lone NMOS, a resistor and wire caps
.subckt cell A B G VDD VSS
X0 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=2 ps=8 w=5 l=0.25
X1 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=1.5 ps=7 w=5 l=0.25
X2 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5 pd=9 as=0 ps=0 w=5 l=0.25
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4.5k w=5 l=0.25
X4 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X5 A B VSS sky130_fd_pr__res_high_po_0p69 l=20
C0 A VSS 1.5f
C1 B VSS 0.2f
.ends cell
