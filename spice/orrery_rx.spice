* orrery-downmix I/Q receiver: LNA with its coils, core I, core Q, two comparators and bias
* The calibration logic drives DI5..DI0, SWAPI, DQ5..DQ0 and SWAPQ and reads DOUTI and DOUTQ; it
* sits outside this cell.
.subckt orrery_rx RFIN LOIP LOIN LOQP LOQN BBIP BBIN BBQP BBQN CLK DI5 DI4 DI3 DI2 DI1 DI0 SWAPI
+ DOUTI DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 SWAPQ DOUTQ IREF VDD VSS

* off-core coils, Q of 10
xlg RFIN RFG coil l=9n
xls SRC VSS coil l=0.5n
xld VDDLNA DRN coil l=3n

xlna RFG SRC DRN VDDLNA VSS IBLNA lna

* Core Q is the same drawn cell as core I, mirrored about the LNA's axis, so the drain tracks to
* the two cores have the same length and the LO lines of each path enter it alike.
xcorei DRN LOIP LOIN BBIP BBIN DI5 DI4 DI3 DI2 DI1 DI0 VCM VBN VBP VDDI VSS IBMIXI IBCMI IBDACI
+ CMFBI CMFBI core
xcoreq DRN LOQP LOQN BBQP BBQN DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 VCM VBN VBP VDDQ VSS IBMIXQ IBCMQ IBDACQ
+ CMFBQ CMFBQ core

xcmpi BBIP BBIN SWAPI CLK DOUTI VDDCMP VSS comparator
xcmpq BBQP BBQN SWAPQ CLK DOUTQ VDDCMP VSS comparator

xbias IREF VDDBIAS VSS IBLNA IBMIXI IBCMI IBDACI IBMIXQ IBCMQ IBDACQ VCM VBN VBP bias

* wire loads of the top level, estimated at 0.1 fF/um on met2 and 0.06 fF/um on met3
* drain to each core, 150 um of met2, equal by placement
cwire_drain_i DRN VSS 15f
cwire_drain_q DRN VSS 15f
* LO pads to the pair's channel, 400 um of met3 each; the four lines have one length
cwire_loip LOIP VSS 24f
cwire_loin LOIN VSS 24f
cwire_loqp LOQP VSS 24f
cwire_loqn LOQN VSS 24f
* Couplings that the pair's LO channel adds to the core's own extraction (make pair): 25.3 fF
* between the lines of a path less the core's 19.4 fF, and LOIN to LOQN across the channel
cchannel_lo_i LOIP LOIN 5.9f
cchannel_lo_q LOQP LOQN 5.9f
cchannel_lo_iq LOIN LOQN 3.1f
* common-mode feedback, joined outside the core
cwire_cmfbi CMFBI VSS 2f
cwire_cmfbq CMFBQ VSS 2f

* VDD rail from the pad to each block, 0.047 ohm a square on met4. supply_current reads each
* block's current from the drop across its branch.
rrail_lna VDD VDDLNA 0.2
rrail_core_i VDD VDDI 0.5
rrail_core_q VDD VDDQ 0.5
rrail_comparators VDD VDDCMP 2
rrail_bias VDD VDDBIAS 2
.ends orrery_rx
