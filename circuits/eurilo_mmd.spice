* eurilo_mmd placeholder
.subckt eurilo_mmd vdd vss clk p3 p2 p1 p0 sync fb
rph2 clk vss 1g
cph2 clk vss 1f
rph3 p3 vss 1g
cph3 p3 vss 1f
rph4 p2 vss 1g
cph4 p2 vss 1f
rph5 p1 vss 1g
cph5 p1 vss 1f
rph6 p0 vss 1g
cph6 p0 vss 1f
rph7 sync vss 1g
cph7 sync vss 1f
rph8 fb vss 1g
cph8 fb vss 1f
.ends eurilo_mmd
