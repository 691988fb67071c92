* Written for tests/test_merge.tcl: a shorted dummy whose source area (2 um2) is less than what
* the other terminals on OUT hold already, so it is no net total and the merge must stop
.subckt cell OUT G D VDD VCM
X0 OUT G VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5 pd=5 as=1 ps=4 w=5 l=0.15
X1 VDD G OUT VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2.5 ps=6 w=5 l=0.15
X2 OUT D OUT VCM sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=2 ps=3 w=4 l=0.15
.ends cell
