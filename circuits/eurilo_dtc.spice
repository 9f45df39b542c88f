* Eurilo DTC

.subckt eurilo_dtc vdd vss in code6 code5 code4 code3 code2 code1 code0 out

* Buffer the input
xinn in_n in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp in_n in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlaunchn launch in_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xlaunchp launch in_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74

* Drive the ramp
* 1.74 um sets the ramp current: full scale 427 ps at ff, 698 ps at tt with the wire estimates that
* stood in before the layout was drawn (first cut from inverter_slope.csv, Wn 1.68 um, 1.15 ps/fF at
* tt over 20 to 200 fF). It is two fingers of
* 0.87 um, as drawn: four of 0.435 um drew 20% less current at ss than one of 1.74 um (narrow-width
* effect, 11% at tt, 3% at ff), and the extracted step at ss grew to 11.5 ps; two of 0.87 um lose 7%.
xrampn ramp launch vss vss sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 ad=0.2523 as=0.2523 pd=2.32 ps=2.32 mult=2 m=2
* 16 um brings ramp back to vdd within the 5 ns low phase at ss with every bit selected. With 8 um
* the top codes started short of vdd and the peak INL at ss was 8.9 ps.
xrampp ramp launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2

* Add fixed load, 64 units
* The fixed load narrows the range of ramp slopes that the restoring stage sees and so halves its
* slope-dependent bow (peak INL at tt 0.60 ps with it, 1.12 ps without).
* Its bottom plate sits on vss, so its bottom-plate parasitic stays off the ramp.
xcapfix ramp vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=64 m=64

* Switch the load
* A selected plate is held at vss by xground. An unselected plate is tied to ramp by xtie. The tie
* nfet conducts only below vdd minus its threshold, so for most of the falling ramp the plate simply
* follows and no switch resistance shows in the delay. A plate released in the cycle before comes
* up later than one that was already free, so at ss the first edge after a release is early (9.8 ps
* after all 127 units in the extracted layout). A pfet across the tie removed that but raised the
* INL over the range used to 2.5 ps at tt and 4.4 ps at ss, so it was not kept (DTC layout notes).
* Bottom plates face ramp, which leaves only junctions on the plate node and turns the
* bottom-plate parasitic into fixed load.
* The select drivers scale with the unit count like the switches. The plates couple into the
* select lines, and with a minimum driver on every bit, bit 6 came out about 2 ps too heavy.

* Select bit 6, 64 units
xcode6n code_n6 code6 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xcode6p code_n6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
xsel6n sel6 code_n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64
xsel6p sel6 code_n6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=64 m=64
xseln6n sel_n6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64
xseln6p sel_n6 sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=64 m=64
xground6 plate6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=64 m=64
xtie6 plate6 sel_n6 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64
xcap6 plate6 ramp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=64 m=64

* Select bit 5, 32 units
xcode5n code_n5 code5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcode5p code_n5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xsel5n sel5 code_n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xsel5p sel5 code_n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=32 m=32
xseln5n sel_n5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xseln5p sel_n5 sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=32 m=32
xground5 plate5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=32 m=32
xtie5 plate5 sel_n5 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xcap5 plate5 ramp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=32 m=32

* Select bit 4, 16 units
xcode4n code_n4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode4p code_n4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel4n sel4 code_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xsel4p sel4 code_n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xseln4n sel_n4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xseln4p sel_n4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xground4 plate4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xtie4 plate4 sel_n4 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xcap4 plate4 ramp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=16 m=16

* Select bit 3, 8 units
xcode3n code_n3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3p code_n3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3n sel3 code_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xsel3p sel3 code_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xseln3n sel_n3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xseln3p sel_n3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xground3 plate3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xtie3 plate3 sel_n3 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xcap3 plate3 ramp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8

* Select bit 2, 4 units
xcode2n code_n2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2p code_n2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2n sel2 code_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xsel2p sel2 code_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xseln2n sel_n2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xseln2p sel_n2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xground2 plate2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xtie2 plate2 sel_n2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xcap2 plate2 ramp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4

* Select bit 1, 2 units
xcode1n code_n1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1p code_n1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1n sel1 code_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xsel1p sel1 code_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xseln1n sel_n1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xseln1p sel_n1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xground1 plate1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xtie1 plate1 sel_n1 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xcap1 plate1 ramp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2

* Select bit 0, 1 unit
xcode0n code_n0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0p code_n0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0n sel0 code_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel0p sel0 code_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln0n sel_n0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseln0p sel_n0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xground0 plate0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtie0 plate0 sel_n0 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0 plate0 ramp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1

* Restore the edge
* A large first stage with a light load keeps its delay nearly independent of the ramp slope.
xedgen edge ramp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xedgep edge ramp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xedge_nn edge_n edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xedge_np edge_n edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn out edge_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp out edge_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends eurilo_dtc
