* orrery-downmix core: mixer, baseband load and trim DAC
.subckt core RF LOP LON BBP BBN D5 D4 D3 D2 D1 D0 VCM VBN VBP VDD VSS IBMIX IBCM IBDAC
xmixer RF LOP LON BBP BBN VBN VBP VCM VDD VSS IBMIX mixer
xload BBP BBN VCM VDD VSS IBCM CMFB CMFB bb_load
xdac D5 D4 D3 D2 D1 D0 BBP BBN VDD VSS IBDAC trim_dac
.ends core
