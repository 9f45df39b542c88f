* eurilo_dtc, extracted by Magic
.subckt eurilo_dtc vdd vss in out
X0 ramp g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.87 l=0.15
X1 vss g ramp vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=4.0 as=0.3 ps=3.0 w=0.87 l=0.15
X2 ramp g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=1.74 l=0.15
X3 plate ramp sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X4 plate ramp sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X5 ramp ramp sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X6 ramp plate sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
C0 ramp vss 1.5f
C1 vss ramp 0.5f
C2 out out 2f
C3 plate vss 0.25f
.ends
