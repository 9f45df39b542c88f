* eurilo_bias placeholder
.subckt eurilo_bias vdd vss en ibias_dco ibias_buf
rph2 en vss 1g
cph2 en vss 1f
rph3 ibias_dco vss 1g
cph3 ibias_dco vss 1f
rph4 ibias_buf vss 1g
cph4 ibias_buf vss 1f
.ends eurilo_bias
