* eurilo_tdc placeholder
.subckt eurilo_tdc vdd vss up dn q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign done
rph2 up vss 1g
cph2 up vss 1f
rph3 dn vss 1g
cph3 dn vss 1f
rph4 q15 vss 1g
cph4 q15 vss 1f
rph5 q14 vss 1g
cph5 q14 vss 1f
rph6 q13 vss 1g
cph6 q13 vss 1f
rph7 q12 vss 1g
cph7 q12 vss 1f
rph8 q11 vss 1g
cph8 q11 vss 1f
rph9 q10 vss 1g
cph9 q10 vss 1f
rph10 q9 vss 1g
cph10 q9 vss 1f
rph11 q8 vss 1g
cph11 q8 vss 1f
rph12 q7 vss 1g
cph12 q7 vss 1f
rph13 q6 vss 1g
cph13 q6 vss 1f
rph14 q5 vss 1g
cph14 q5 vss 1f
rph15 q4 vss 1g
cph15 q4 vss 1f
rph16 q3 vss 1g
cph16 q3 vss 1f
rph17 q2 vss 1g
cph17 q2 vss 1f
rph18 q1 vss 1g
cph18 q1 vss 1f
rph19 q0 vss 1g
cph19 q0 vss 1f
rph20 sign vss 1g
cph20 sign vss 1f
rph21 done vss 1g
cph21 done vss 1f
.ends eurilo_tdc
