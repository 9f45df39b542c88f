* eurilo_dtc, extracted by Magic
.subckt eurilo_dtc vdd vss in out
X0 ramp g vss vss sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 mult=2 m=4
.ends
