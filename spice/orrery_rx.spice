* orrery-downmix receiver: LNA with its coils, core, comparator and bias
* The calibration logic drives D5 to D0 and SWAP and reads DOUT; it sits outside this cell.
.subckt orrery_rx RFIN LOP LON BBP BBN CLK D5 D4 D3 D2 D1 D0 SWAP DOUT IREF VDD VSS

* off-core coils, Q of 10
xlg RFIN RFG coil l=9n
xls SRC VSS coil l=0.5n
xld VDD DRN coil l=3n

xlna RFG SRC DRN VDD VSS IBLNA lna
xcore DRN LOP LON BBP BBN D5 D4 D3 D2 D1 D0 VCM VBN VBP VDD VSS IBMIX IBCM IBDAC CMFB CMFB core
xcmp BBP BBN SWAP CLK DOUT VDD VSS comparator
xbias IREF VDD VSS IBLNA IBMIX IBCM IBDAC VCM VBN VBP bias
.ends orrery_rx
