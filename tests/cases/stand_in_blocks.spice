* Stand-ins for the LNA, comparator and bias block around a stand-in core: plain loads and the
* bias block's three voltages
.subckt lna RFG SRC DRN VDD VSS IBLNA
rgate RFG VSS 50
rdrain DRN VSS 1k
riblna IBLNA VSS 1k
.ends lna
.subckt comparator INP INN SWAP CLK DOUT VDD VSS
rdout DOUT VSS 1k
.ends comparator
.subckt bias IREF VDD VSS IBLNA IBMIXI IBCMI IBDACI IBMIXQ IBCMQ IBDACQ VCM VBN VBP
vvcm VCM VSS 0.54
vvbn VBN VSS 0.94
vvbp VBP VSS 0.14
rmi IBMIXI VSS 1k
rci IBCMI VSS 1k
rdi IBDACI VSS 1k
rmq IBMIXQ VSS 1k
rcq IBCMQ VSS 1k
rdq IBDACQ VSS 1k
.ends bias
