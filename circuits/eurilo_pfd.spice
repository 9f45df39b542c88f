* eurilo_pfd placeholder
.subckt eurilo_pfd vdd vss ref fb up dn
rph2 ref vss 1g
cph2 ref vss 1f
rph3 fb vss 1g
cph3 fb vss 1f
rph4 up vss 1g
cph4 up vss 1f
rph5 dn vss 1g
cph5 dn vss 1f
.ends eurilo_pfd
