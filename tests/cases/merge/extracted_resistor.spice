* eurilo_dtc, extracted by Magic
.subckt eurilo_dtc vdd vss in out
X0 ramp g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.87 l=0.15
R0 ramp out 12.5
.ends
