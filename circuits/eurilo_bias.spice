* Eurilo constant-gm bias
.subckt eurilo_bias vdd vss en ibias_dco ibias_buf

* invert enable
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 4:1 NMOS ratio, about 20 uA a branch at tt
* L=1 throughout for matching and output resistance, gm/ID about 14 (own sweep)
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xm2 pg ng nr vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
xr1 nr vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xm4 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2

* wire estimate
cwng ng vss 5f
cwpg pg vss 5f
cwod ibias_dco vss 10f
cwob ibias_buf vss 10f

* output sinks, 5x the branch current (100 uA nominal)
xm5 ibias_dco ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
xm6 ibias_buf ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10

* disable, en low
xme1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme2 ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* The pull-up of st is a 10 um long PMOS gated by enb, so it draws about 1 uA when enabled
* and nothing when disabled.
xms1 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 st ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 pg st ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends eurilo_bias
