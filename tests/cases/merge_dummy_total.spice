* Written for tests/test_merge.tcl in the form of Magic's extraction: a two-finger PMOS on OUT and
* a shorted two-finger dummy on OUT whose first finger carries OUT's whole p-diffusion (8 um2,
* 20 um), as Magic writes it, beside every other finger's own share; an NMOS on OUT keeps its own
.subckt cell OUT G D VDD VCM VSS
X0 OUT G VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5 pd=5 as=1 ps=4 w=5 l=0.15
X1 VDD G OUT VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2.5 ps=6 w=5 l=0.15
X2 OUT D OUT VCM sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=8 ps=20 w=4 l=0.15
X3 OUT D OUT VCM sky130_fd_pr__pfet_01v8 ad=2 pd=3 as=0 ps=0 w=4 l=0.15
X4 OUT G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=3 as=0.7 ps=3 w=2 l=0.15
.ends cell
