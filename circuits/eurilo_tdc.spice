* Eurilo vernier TDC

* Delay one stop-line step
* P/N 2 sits near the balanced ratio of model/tables/inverter_ratio.csv. The stages are twice as
* wide as speed needs, which cut the step-to-step mismatch from about 2.2 to 1.2 ps (sigma over
* five mismatch samples).
.subckt eurilo_tdc_stop_stage in out vdd vss
xn1 middle in vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xp1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xn2 out middle vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xp2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* wire estimates
cw_middle middle vss 0.5f
cw_out out vss 1f
.ends eurilo_tdc_stop_stage

* Delay one start-line step
* At 0.67 of the stop-stage width the step is 7.9 ps at tt, 10.7 ps at ss and 7.0 ps at ff.
.subckt eurilo_tdc_start_stage in out vdd vss
xn1 middle in vss vss sky130_fd_pr__nfet_01v8 w=1.072 l=0.15 ad=0.3109 as=0.3109 pd=2.724 ps=2.724
xp1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2.144 l=0.15 ad=0.6218 as=0.6218 pd=4.868 ps=4.868
xn2 out middle vss vss sky130_fd_pr__nfet_01v8 w=1.072 l=0.15 ad=0.3109 as=0.3109 pd=2.724 ps=2.724
xp2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2.144 l=0.15 ad=0.6218 as=0.6218 pd=4.868 ps=4.868
* wire estimates
cw_middle middle vss 0.5f
cw_out out vss 1f
.ends eurilo_tdc_start_stage

* Decide which tap rose first and hold the answer
* The NAND latch keeps q until the next conversion reaches this tap, so q stays valid after the
* lines fall back. The mutex gates scale with the line stages, so the tap load keeps its share of
* the step.
.subckt eurilo_tdc_arbiter start stop q vdd vss
xstart_p1 start_grant_b start vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xstart_p2 start_grant_b stop_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xstart_n1 start_grant_b stop_grant_b start_x vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xstart_n2 start_x start vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xstop_p1 stop_grant_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xstop_p2 stop_grant_b start_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xstop_n1 stop_grant_b start_grant_b stop_x vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xstop_n2 stop_x stop vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xq_p1 q start_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_n1 q q_b q_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
xq_n2 q_x start_grant_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
xqb_p1 q_b stop_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_p2 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_n1 q_b q qb_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
xqb_n2 qb_x stop_grant_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
* wire estimates
cw_start start_grant_b vss 0.5f
cw_stop stop_grant_b vss 0.5f
.ends eurilo_tdc_arbiter

* Sharpen an input and delay a copy for the steering gates
* The delay lets the steering selects settle before the earlier edge reaches its gate. Its first
* two inverters are long (0.3 um) to add delay without more stages, and the last two are short so
* the steering gates see sharp edges. The mismatch of this path no longer moves the sign boundary,
* because the sign is taken after it.
.subckt eurilo_tdc_input in sharp late vdd vss
xn_in in_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_in in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sharp sharp in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sharp sharp in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_main main in_b vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xp_main main in_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn_d0 d0 main vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_d0 d0 main vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_d1 d1 d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_d1 d1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_d2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xp_d2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn_d3 late d2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xp_d3 late d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* wire estimates
cw_sharp sharp vss 1f
cw_late late vss 1f
.ends eurilo_tdc_input

* Steer one of two edges, out = not(data_a select_a + data_b select_b)
* The selects sit at the top of the stacks and the pull-up is split into two mirrored halves, so
* both branches load the output alike whatever the idle data input does.
.subckt eurilo_tdc_steer data_a select_a data_b select_b out vdd vss
xn_a1 out select_a a_x vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.36 as=0.36 pd=5.1 ps=5.1
xn_a2 a_x data_a vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.36 as=0.36 pd=5.1 ps=5.1
xn_b1 out select_b b_x vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.36 as=0.36 pd=5.1 ps=5.1
xn_b2 b_x data_b vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.36 as=0.36 pd=5.1 ps=5.1
xp_a1 upper_a data_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xp_a2 upper_a select_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xp_a3 out data_b upper_a vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xp_a4 out select_b upper_a vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xp_b1 upper_b data_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xp_b2 upper_b select_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xp_b3 out data_a upper_b vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xp_b4 out select_a upper_b vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
.ends eurilo_tdc_steer

.subckt eurilo_tdc vdd vss up dn q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign done

* Buffer the inputs
xup_input up up_sharp up_late vdd vss eurilo_tdc_input
xdn_input dn dn_sharp dn_late vdd vss eurilo_tdc_input

* Decide which input rose first, for the steering gates only
xup_grant_p1 up_grant_b up_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_grant_p2 up_grant_b dn_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_grant_n1 up_grant_b dn_grant_b up_grant_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3
xup_grant_n2 up_grant_x up_sharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3
xdn_grant_p1 dn_grant_b dn_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_grant_p2 dn_grant_b up_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_grant_n1 dn_grant_b up_grant_b dn_grant_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3
xdn_grant_n2 dn_grant_x dn_sharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3

* Drive the steering selects
* Each select drives the gates of both steering gates (about 10 fF). At 0.42/0.84 um these
* inverters left the select rising as the earlier edge reached its gate, which compressed the
* interval by up to 12 ps and let their mismatch shift the line zero.
xup_first_n up_first up_grant_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_first_p up_first up_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_first_n dn_first dn_grant_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_first_p dn_first dn_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decide the sign on the delayed edges
* This mutex sees the edges after the per-input paths, as the lines do, so the mismatch of those
* paths moves the sign boundary and the line zero together.
xup_sign_p1 up_sign_b up_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_sign_p2 up_sign_b dn_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_sign_n1 up_sign_b dn_sign_b up_sign_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3
xup_sign_n2 up_sign_x up_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3
xdn_sign_p1 dn_sign_b dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_sign_p2 dn_sign_b up_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_sign_n1 dn_sign_b up_sign_b dn_sign_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3
xdn_sign_n2 dn_sign_x dn_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3

* Latch the sign
* Minimum devices are enough here, as in the tap latches, because each output drives one register.
xsign_p1 sign up_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsign_p2 sign sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsign_n1 sign sign_b sign_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
xsign_n2 sign_x up_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
xsignb_p1 sign_b dn_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsignb_p2 sign_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsignb_n1 sign_b sign signb_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
xsignb_n2 signb_x dn_sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14

* Steer the earlier edge into the start line and the later one into the stop line
xstart_steer up_late up_first dn_late dn_first start_b vdd vss eurilo_tdc_steer
xstop_steer dn_late up_first up_late dn_first stop_b vdd vss eurilo_tdc_steer

* Drive the lines
xstart_drive_n start_in start_b vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xstart_drive_p start_in start_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xstop_drive_n stop_in stop_b vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xstop_drive_p stop_in stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* Trim the first threshold
* This gate load on the start-line input puts the code-1 threshold about one step from zero.
xtrim_n vss start_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_p vdd start_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Run the start line, where stage 16 only loads tap 15
xstart0 start_in start0 vdd vss eurilo_tdc_start_stage
xstart1 start0 start1 vdd vss eurilo_tdc_start_stage
xstart2 start1 start2 vdd vss eurilo_tdc_start_stage
xstart3 start2 start3 vdd vss eurilo_tdc_start_stage
xstart4 start3 start4 vdd vss eurilo_tdc_start_stage
xstart5 start4 start5 vdd vss eurilo_tdc_start_stage
xstart6 start5 start6 vdd vss eurilo_tdc_start_stage
xstart7 start6 start7 vdd vss eurilo_tdc_start_stage
xstart8 start7 start8 vdd vss eurilo_tdc_start_stage
xstart9 start8 start9 vdd vss eurilo_tdc_start_stage
xstart10 start9 start10 vdd vss eurilo_tdc_start_stage
xstart11 start10 start11 vdd vss eurilo_tdc_start_stage
xstart12 start11 start12 vdd vss eurilo_tdc_start_stage
xstart13 start12 start13 vdd vss eurilo_tdc_start_stage
xstart14 start13 start14 vdd vss eurilo_tdc_start_stage
xstart15 start14 start15 vdd vss eurilo_tdc_start_stage
xstart16 start15 start16 vdd vss eurilo_tdc_start_stage

* Run the stop line, where stage 16 only loads tap 15
xstop0 stop_in stop0 vdd vss eurilo_tdc_stop_stage
xstop1 stop0 stop1 vdd vss eurilo_tdc_stop_stage
xstop2 stop1 stop2 vdd vss eurilo_tdc_stop_stage
xstop3 stop2 stop3 vdd vss eurilo_tdc_stop_stage
xstop4 stop3 stop4 vdd vss eurilo_tdc_stop_stage
xstop5 stop4 stop5 vdd vss eurilo_tdc_stop_stage
xstop6 stop5 stop6 vdd vss eurilo_tdc_stop_stage
xstop7 stop6 stop7 vdd vss eurilo_tdc_stop_stage
xstop8 stop7 stop8 vdd vss eurilo_tdc_stop_stage
xstop9 stop8 stop9 vdd vss eurilo_tdc_stop_stage
xstop10 stop9 stop10 vdd vss eurilo_tdc_stop_stage
xstop11 stop10 stop11 vdd vss eurilo_tdc_stop_stage
xstop12 stop11 stop12 vdd vss eurilo_tdc_stop_stage
xstop13 stop12 stop13 vdd vss eurilo_tdc_stop_stage
xstop14 stop13 stop14 vdd vss eurilo_tdc_stop_stage
xstop15 stop14 stop15 vdd vss eurilo_tdc_stop_stage
xstop16 stop15 stop16 vdd vss eurilo_tdc_stop_stage

* Compare the taps
xarbiter0 start0 stop0 q0 vdd vss eurilo_tdc_arbiter
xarbiter1 start1 stop1 q1 vdd vss eurilo_tdc_arbiter
xarbiter2 start2 stop2 q2 vdd vss eurilo_tdc_arbiter
xarbiter3 start3 stop3 q3 vdd vss eurilo_tdc_arbiter
xarbiter4 start4 stop4 q4 vdd vss eurilo_tdc_arbiter
xarbiter5 start5 stop5 q5 vdd vss eurilo_tdc_arbiter
xarbiter6 start6 stop6 q6 vdd vss eurilo_tdc_arbiter
xarbiter7 start7 stop7 q7 vdd vss eurilo_tdc_arbiter
xarbiter8 start8 stop8 q8 vdd vss eurilo_tdc_arbiter
xarbiter9 start9 stop9 q9 vdd vss eurilo_tdc_arbiter
xarbiter10 start10 stop10 q10 vdd vss eurilo_tdc_arbiter
xarbiter11 start11 stop11 q11 vdd vss eurilo_tdc_arbiter
xarbiter12 start12 stop12 q12 vdd vss eurilo_tdc_arbiter
xarbiter13 start13 stop13 q13 vdd vss eurilo_tdc_arbiter
xarbiter14 start14 stop14 q14 vdd vss eurilo_tdc_arbiter
xarbiter15 start15 stop15 q15 vdd vss eurilo_tdc_arbiter

* Raise done a fixed time after the earlier edge
* done follows the start line, which carries the earlier edge, so a conversion whose later edge
* has not arrived yet reads all ones. The s25 cell and the gate load on its output put done about
* 560 ps after start15 at ss, where tap 15 near its threshold took up to 400 ps to decide, and
* 2.94 ns after the earlier edge, inside the 3 ns after fb for which the logic is timed. buf_4
* drives the 51 fF of done to a full swing, because near a zero interval the steering mutex
* shortens the start pulse, and buf_2 lost a further 100 ps of it and left a runt done.
xdone_delay start16 vss vss vdd vdd done_delayed sky130_fd_sc_hd__clkdlybuf4s25_1
xdone_load_n vss done_delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_load_p vdd done_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone done_delayed vss vss vdd vdd done sky130_fd_sc_hd__buf_4

* wire estimates
cw_up_grant up_grant_b vss 0.5f
cw_dn_grant dn_grant_b vss 0.5f
cw_up_sign up_sign_b vss 0.5f
cw_dn_sign dn_sign_b vss 0.5f
cw_up_first up_first vss 1f
cw_dn_first dn_first vss 1f
cw_start_b start_b vss 1f
cw_stop_b stop_b vss 1f
cw_start_in start_in vss 1f
cw_stop_in stop_in vss 1f
cw_done_delayed done_delayed vss 1f

.ends eurilo_tdc
