* orrery-downmix core: mixer, baseband load and trim DAC
* CMO and CT are joined outside the core, so the common-mode loop can be broken at its pins.
.subckt core RF LOP LON BBP BBN D5 D4 D3 D2 D1 D0 VCM VBN VBP VDD VSS IBMIX IBCM IBDAC CMO CT
xmixer RF LOP LON BBP BBN VBN VBP VCM VDD VSS IBMIX mixer
xload BBP BBN VCM VDD VSS IBCM CMO CT bb_load
xdac D5 D4 D3 D2 D1 D0 BBP BBN VDD VSS IBDAC trim_dac
.ends core
