* eurilo_coil placeholder
.subckt eurilo_coil ta tb vss
rph0 ta vss 1g
cph0 ta vss 1f
rph1 tb vss 1g
cph1 tb vss 1f
.ends eurilo_coil
