* Eurilo CML-to-CMOS clock buffer

.subckt eurilo_buf vdd vss ta tb ibias clk_div clk_out_p clk_out_n

* mirror the bias sink into an NMOS tail, 4:1 then 1:14
* lvt at L=0.5 on the PMOS side, as the first buffer, so ibias sits near 0.97 V at tt
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* couple the tank into the pair gates
* The pair takes its DC level from the divider, because the tank common mode falls to 0.66 V
* at ss and -40 C. Each 43 fF MIM has its bottom plate on the gate side, so the tank sees the
* plate in series with the gate, about 13 fF a side. 26 kOhm against the gate node gives a
* 1.5 ns time constant, short enough for the kick of the bench and the loop to fade by 5 ns.
xcc1 ta ga sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcc2 tb gb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrg1 ga gbias vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrg2 gb gbias vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5

* bias the gates at 0.7 vdd, 295 kOhm in all
xrd1 vdd gbias vss sky130_fd_pr__res_xhigh_po_0p35 l=12
xrd2 gbias gbot vss sky130_fd_pr__res_xhigh_po_0p35 l=14
xrd3 gbot vss vss sky130_fd_pr__res_xhigh_po_0p35 l=14
xcg gbias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* switch the tail
* The gates swing about 0.45 V either side of the bias at ss and -40 C.
xm1 outn ga tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 outp gb tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load the pair, 3 kOhm
xr1 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=12
xr2 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=12

* couple into the inverters, 53 fF with the bottom plate on the CML side
xc1 ap outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 an outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bias the first inverters at their threshold
* lvt on both sides, Wp = 3 Wn. At ss and -40 C a pfet_01v8 carries 0.5 uA/um at |VGS| = vdd/2,
* so a regular inverter held at its threshold has almost no gain at 3 GHz.
xp1 bp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 ap bp vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xp2 bn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 an bn vss sky130_fd_pr__res_xhigh_po_0p35 l=5

* restore to full swing
xp3 cp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn3 cp bp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4 cn bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4 cn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drive the transmitter, 50 fF a side
* Wp = 2.7 Wn centres the duty cycle of clk_out_p over the corners.
xp7 dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn7 dp cp vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xp8 clk_out_p dp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn8 clk_out_p dp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp9 dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn9 dn cn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xp10 clk_out_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn10 clk_out_n dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* drive the divider clock
* The first inverter has an lvt pull-up over a regular pull-down, so its threshold lies above that
* of the lvt stages before it. At the operating point cp sits at their threshold, so ep rests high
* and clk_div low. Keep it so, because with clk_div at mid-rail or high the MMD had several DC
* solutions and the operating point failed. The dummy inverter on cn matches the load on cp.
xp11 ep cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn11 ep cp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The high threshold of ep shortens the high phase of clk_div, so the driver favours its
* rising edge (Wp = 3.3 Wn).
xp12 clk_div ep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn12 clk_div ep vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp13 en cn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn13 en cn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimate
cwta ta vss 2f
cwtb tb vss 2f
cwga ga vss 2f
cwgb gb vss 2f
cwtl tail vss 3f
cwap ap vss 2f
cwan an vss 2f
cwdv clk_div vss 10f
cwcp clk_out_p vss 5f
cwcn clk_out_n vss 5f

* MIM bottom plates, 15% of each plate (wire estimate)
cwba ga vss 6f
cwbb gb vss 6f
cwbg gbias vss 20f
cwop outp vss 8f
cwon outn vss 8f

.ends eurilo_buf
