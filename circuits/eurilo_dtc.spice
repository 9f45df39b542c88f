* eurilo_dtc placeholder
.subckt eurilo_dtc vdd vss in code6 code5 code4 code3 code2 code1 code0 out
rph2 in vss 1g
cph2 in vss 1f
rph3 code6 vss 1g
cph3 code6 vss 1f
rph4 code5 vss 1g
cph4 code5 vss 1f
rph5 code4 vss 1g
cph5 code4 vss 1f
rph6 code3 vss 1g
cph6 code3 vss 1f
rph7 code2 vss 1g
cph7 code2 vss 1f
rph8 code1 vss 1g
cph8 code1 vss 1f
rph9 code0 vss 1g
cph9 code0 vss 1f
rph10 out vss 1g
cph10 out vss 1f
.ends eurilo_dtc
