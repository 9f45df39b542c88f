* Eurilo multi-modulus divider

.subckt eurilo_mmd vdd vss clk p3 p2 p1 p0 sync fb

* buffer sync
xsi1 syncb sync vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2 syncb sync vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsi3 reset syncb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4 reset syncb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell 0, TSPC at the full clk rate
* State (q1, q2) runs 10, 01 and, on a swallow, 00. The swallow term q2 & c1q2 & m2 & p0 uses
* c1q2 directly rather than a gated modulus signal, because the window of cell 1 must close
* within about one clk period of ck1 rising or the next cell-0 cycle swallows as well.
* sync forces x1 high, so q1 and q2 both go high and the cell leaves that state like 10.

* form next q1 while clk is low, x1 = !(q1 | q2 & c1q2 & m2 & p0)
* 3 um stack: x1 reaches 1.5 V within half a 3.3 GHz period at ss (own sweep)
* The clocked PMOS sits next to x1 in this and every other first stage, so that the precharged
* stack nodes can't share charge onto a floating low output while the clock is high.
xa2 a2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58
xa3 a1 q2 a2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3.3 ps=3.3
xa4 a1 c1q2 a2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3.3 ps=3.3
xa5 a1 m2 a2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3.3 ps=3.3
xa6 a1 p0 a2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3.3 ps=3.3
xa1 x1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xa7 x1 syncb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8 x1 q1 a3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xa9 a3 syncb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
xa10 x1 q2 a4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
xa11 a4 c1q2 a5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.8 ps=1.8
xa12 a5 m2 a6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.8 ps=1.8
xa13 a6 p0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58

* evaluate on clk high and hold q1
xb1 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 y1 x1 b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xb3 b1 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xb4 q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xb5 q1 clk b2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
xb6 b2 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58

* copy q1 into q2
xc2 c1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
xc1 x2 clk c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xc3 x2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc4 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 y2 x2 c2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xc6 c2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xc7 q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc8 q2 clk c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xc9 c3 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58

* drive ck1 from q1
xd1 q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2 q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xd3 ck1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd4 ck1 q1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cell 1, TSPC on ck1
* TSPC here gives c1q2 about 80 ps after ck1 at ss. A static flip-flop with the modulus gate took
* 400 ps and left the window of cell 0 open into its next cycle.
* ck1 stays high while sync is high, so sync sets the evaluated nodes directly.

* form next c1q1 while ck1 is low, x3 = !(c1q1 | c1q2 & m2 & p1)
* p1 is at the top of the NMOS stack, so with p1 low the stack nodes left high are cut off from x3.
xe2 e2 c1q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.8 ps=3.58
xe3 e1 c1q2 e2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.8 ps=1.8
xe4 e1 m2 e2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.8 ps=1.8
xe5 e1 p1 e2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.8 ps=1.8
xe1 x3 ck1 e1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.8
xe6 x3 c1q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe9 x3 p1 e4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=1.56
xe8 e4 m2 e3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=1.56 ps=1.56
xe7 e3 c1q2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=1.56 ps=3.1

* evaluate and hold c1q1, set by sync
xf1 y3 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2 y3 x3 f1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xf3 f1 ck1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xf4 y3 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf5 c1q1 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xf6 c1q1 ck1 f2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xf7 f2 y3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58

* copy c1q1 into c1q2, cleared by sync
xg2 g1 c1q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
xg1 x4 ck1 g1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xg3 x4 c1q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg4 x4 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5 y4 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg6 y4 syncb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg7 y4 x4 g2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xg8 g2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xg9 c1q2 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg10 c1q2 ck1 g3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xg11 g3 y4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58

* drive ck2 from c1q1
xh1 c1q1b c1q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2 c1q1b c1q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh3 ck2 c1q1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh4 ck2 c1q1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cells 2 and 3, static
xcell2 vdd vss ck2 m3 p2 reset ck3 m2 c2q2 eurilo_mmd_cell23
xcell3 vdd vss ck3 vdd p3 reset ck4 m3 c3q2 eurilo_mmd_cell23

* detect the last clk period before cell 3 leaves its first state
* ck4 is high only in that state, and cells 1 and 2 are both in their second state during its
* last two clk periods, so count_end & q2 marks the last one.
xk1 count_endb ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2 count_endb c2q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3 count_endb c1q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4 count_endb ck4 k1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xk5 k1 c2q2 k2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.14 ps=1.14
xk6 k2 c1q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26

* retime on clk, retime1 high for one clk period
* The retime flip-flops rest low. A TSPC output resting high dips at every clk edge, and an
* earlier version that rested high passed those dips on to fb. The stage-2 devices are 1.3 to
* 2.4 times as wide as those of stage 3 in every flip-flop, which keeps such dips under 0.6 V.
xr1 q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 r1 count_endb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xr5 r2 q2b r1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3
xr3 x5 clk r2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xr6 x5 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr7 x5 count_endb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr8 y5 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr9 y5 x5 r3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xr10 r3 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xr11 retime1 y5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr12 retime1 clk r4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xr13 r4 y5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58

* delay retime1 by one clk period
xt1 retime1b retime1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2 retime1b retime1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4 t1 retime1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
xt3 x6 clk t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xt5 x6 retime1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt6 y6 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt7 y6 x6 t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xt8 t2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xt9 retime2 y6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt10 retime2 clk t3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xt11 t3 y6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26

* drive fb, high for two clk periods
xo1 o1 retime1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58
xo2 fbb retime2 o1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xo3 fbb retime1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4 fbb retime2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo5 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo6 fb fbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
cwck clk vss 5f
cwc1 ck1 vss 3f
cwc2 ck2 vss 2f
cwq1 q1 vss 1f
cwq2 q2 vss 1f
cwcq c1q2 vss 2f
cwm2 m2 vss 2f
cwce count_endb vss 1f
cwfb fb vss 3f

.ends eurilo_mmd

* static 2/3 cell
* Same states as the TSPC cells, with q1 stored inverted so that sync clears both flip-flops.
.subckt eurilo_mmd_cell23 vdd vss ck modin p reset o modout q2
xf1 vdd vss ck d1 reset q1b eurilo_mmd_dff
xf2 vdd vss ck o reset q2 eurilo_mmd_dff

* request a swallow, q2 & modin & p
xpa1 sb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa2 sb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa3 sb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna1 sb q2 na1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=1.56
xna2 na1 modin na2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=1.56 ps=1.56
xna3 na2 p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=1.56 ps=3.1

* form next q1, stored inverted
xpb1 d1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb2 d1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb1 d1 q1b nb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xnb2 nb1 sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26

* drive the next cell clock
xpo o q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xno o q1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pass the modulus on, q2 & modin
xpm1 mn q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm2 mn modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm1 mn q2 nm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xnm2 nm1 modin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xpm3 modout mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnm3 modout mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cwo o vss 2f
cwd d1 vss 1f
.ends eurilo_mmd_cell23

* static flip-flop with reset
.subckt eurilo_mmd_dff vdd vss ck d reset q
xpc ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass d while ck is low
xpt1 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm1 mx m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=1.56 ps=3.1
xpm2 mb reset mx vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=1.56
xnm1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm2 mb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf1 mf1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42
xpf2 m ckb mf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xnf2 m ck mf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xnf1 mf2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42

* pass the master while ck is high
xpt2 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt2 mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps1 sx s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94
xps2 q reset sx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98
xns1 q s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xns2 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 sf1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42
xpg2 s ck sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xng2 s ckb sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xng1 sf2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42
.ends eurilo_mmd_dff
