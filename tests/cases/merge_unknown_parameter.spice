* Written for tests/test_merge.tcl: a transistor with a parameter that the merge does not know
.subckt cell A G VDD
X0 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=2 ps=8 w=5 l=0.25 nf=2
.ends cell
