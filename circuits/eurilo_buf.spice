* Eurilo CML-to-CMOS clock buffer

.subckt eurilo_buf vdd vss ta tb ibias clk_div clk_out_p clk_out_n

* mirror the bias sink, 1:5
* lvt at L=0.5 carries about 10 uA/um at |VGS| 0.8 V (gm_id.csv)
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* switch the tail with the tank
* The pair sits in its own n-well tied to the tail. With the well at vdd the body effect left
* the tail in triode and the swing at 0.4 V. Each gate loads the tank with about 7 fF
* (1.1 fF/um in gm_id.csv), and its wire adds 5 fF.
xm1 outn ta tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 outp tb tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* load the pair, 1.5 kOhm for 0.6 V at 0.4 mA
xr1 outn vss vss sky130_fd_pr__res_high_po_1p41 l=4.9
xr2 outp vss vss sky130_fd_pr__res_high_po_1p41 l=4.9

* couple into the inverters, bottom plate on the CML side
xc1 ap outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2 an outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bias the first inverters at their threshold
* 37 kOhm with the 100 fF coupling keeps the time constant near 4 ns
xp1 bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 bp ap vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3 ap bp vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xp2 bn an vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 bn an vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr4 an bn vss sky130_fd_pr__res_xhigh_po_0p35 l=5

* restore to full swing
* Wp = 2 Wn sits between the balanced ratios of ss and ff (inverter_ratio.csv)
xp3 cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 cp bp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4 cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4 cn bn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* keep cp and cn complementary
* Minimum devices. A 0.84 um pull-up held cp low at ss.
xp5 cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the transmitter, 50 fF a side
xp7 dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn7 dp cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 clk_out_p dp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn8 clk_out_p dp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp9 dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn9 dn cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 clk_out_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn10 clk_out_n dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* drive the divider clock
* The dummy inverter on cn matches the load that the clk_div driver puts on cp.
xp11 ep cp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn11 ep cp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp12 clk_div ep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn12 clk_div ep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp13 en cn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn13 en cn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimate
cwta ta vss 5f
cwtb tb vss 5f
cwtl tail vss 3f
cwap ap vss 2f
cwan an vss 2f
cwdv clk_div vss 10f
cwcp clk_out_p vss 5f
cwcn clk_out_n vss 5f

* MIM bottom plates, 15% of 100 fF (wire estimate)
cwop outp vss 15f
cwon outn vss 15f

.ends eurilo_buf
