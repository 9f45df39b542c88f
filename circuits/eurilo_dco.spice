* eurilo_dco placeholder
.subckt eurilo_dco vdd vss ta tb ibias coarse4 coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
rph2 ta vss 1g
cph2 ta vss 1f
rph3 tb vss 1g
cph3 tb vss 1f
rph4 ibias vss 1g
cph4 ibias vss 1f
rph5 coarse4 vss 1g
cph5 coarse4 vss 1f
rph6 coarse3 vss 1g
cph6 coarse3 vss 1f
rph7 coarse2 vss 1g
cph7 coarse2 vss 1f
rph8 coarse1 vss 1g
cph8 coarse1 vss 1f
rph9 coarse0 vss 1g
cph9 coarse0 vss 1f
rph10 fine7 vss 1g
cph10 fine7 vss 1f
rph11 fine6 vss 1g
cph11 fine6 vss 1f
rph12 fine5 vss 1g
cph12 fine5 vss 1f
rph13 fine4 vss 1g
cph13 fine4 vss 1f
rph14 fine3 vss 1g
cph14 fine3 vss 1f
rph15 fine2 vss 1g
cph15 fine2 vss 1f
rph16 fine1 vss 1g
cph16 fine1 vss 1f
rph17 fine0 vss 1g
cph17 fine0 vss 1f
.ends eurilo_dco
