* Eurilo LC DCO
.subckt eurilo_dco vdd vss ta tb ibias coarse4 coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0

* tail mirror, 1:55 from the 100 uA bias sink
* The complementary stack leaves the tail about 0.2 V at tt, which is the knee of this device
* (own sweep), so it gives 3.7 mA at tt rather than the 5.5 mA of the ratio. The current then
* follows the supply as well as the bias (3.2 mA at ss, 4.4 mA at ff).
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt vtp tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=55

* tail gate filter, 47 kOhm and 1.6 pF
* The second harmonic on vtp reaches the tail gate through its Cgd. Without the filter the diode
* rectifies it, the gate moves up to 11 mV after start-up and the frequency drifts for about 10 ns.
xrt ibias tailg vss sky130_fd_pr__res_high_po_0p35 l=50
xct tailg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2

* cross-coupled pairs
* small-signal negative conductance about 2.8x the coil loss at the DC point (tt)
xmp1 ta tb vtp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24
xmp2 tb ta vtp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24
xmn1 ta tb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
xmn2 tb ta vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12

* fixed tank capacitance
* Most of the fixed capacitance is NMOS gate rather than MIM. MIM moves by 13 to 14% between
* the ss and ff corners, which would shift both band ends, while gate capacitance moves by 2%.
* L=0.3 keeps the channel resistance low (Q about 60 at 3 GHz by hand). Note that the kit model
* has no channel resistance at this frequency, so this loss is missing from simulation.
xmxa vss ta vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=234
xmxb vss tb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=234

* wire estimate
cwta ta vss 30f
cwtb tb vss 30f
cwtp vtp vss 10f
cwib ibias vss 5f
cwtg tailg vss 5f

* coarse bank, bit k is 2^k units of MIM - switch - MIM
* Unit MIM 45 fF gives about 12 MHz a coarse step at mid band (tt). Each MIM has its bottom plate (c1)
* on the switch side, so the bottom-plate capacitance loads the switch node and not the tank.
* Unit switch 4x 4/0.15 is 48 Ohm at tt, a branch Q of about 50.
* A switch that is off has its nodes pulled to vdd through the resistors from coarseb, which
* reverse-biases its junctions and keeps it off at the negative tank peak. When the bit is on, the
* same resistors hold the nodes at vss. The resistors shrink with bit weight so every bit settles
* in about 11 ns, and together they add about 1.5% to the tank loss.
xci0 vdd vss coarse0 coarseb0 eurilo_dco_inv
xcma0 ta bota0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xcmb0 tb botb0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xms0 bota0 coarse0 botb0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xra0 bota0 coarseb0 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb0 botb0 coarseb0 vss sky130_fd_pr__res_high_po_0p35 l=50

xci1 vdd vss coarse1 coarseb1 eurilo_dco_inv
xcma1 ta bota1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2
xcmb1 tb botb1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2
xms1 bota1 coarse1 botb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xra1 bota1 coarseb1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb1 botb1 coarseb1 vss sky130_fd_pr__res_high_po_0p35 l=50

xci2 vdd vss coarse2 coarseb2 eurilo_dco_inv
xcma2 ta bota2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=4
xcmb2 tb botb2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=4
xms2 bota2 coarse2 botb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xra2 bota2 coarseb2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb2 botb2 coarseb2 vss sky130_fd_pr__res_high_po_0p35 l=50

xci3 vdd vss coarse3 coarseb3 eurilo_dco_inv
xcma3 ta bota3 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=8
xcmb3 tb botb3 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=8
xms3 bota3 coarse3 botb3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
xra3 bota3 coarseb3 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb3 botb3 coarseb3 vss sky130_fd_pr__res_high_po_0p35 l=25

xci4 vdd vss coarse4 coarseb4 eurilo_dco_inv
xcma4 ta bota4 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=16
xcmb4 tb botb4 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=16
xms4 bota4 coarse4 botb4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64
xra4 bota4 coarseb4 vss sky130_fd_pr__res_high_po_0p35 l=12
xrb4 botb4 coarseb4 vss sky130_fd_pr__res_high_po_0p35 l=12

* bottom plates, 15% of the MIM (wire estimate)
cwa0 bota0 vss 6.8f
cwb0 botb0 vss 6.8f
cwa1 bota1 vss 13.5f
cwb1 botb1 vss 13.5f
cwa2 bota2 vss 27.1f
cwb2 botb2 vss 27.1f
cwa3 bota3 vss 54.1f
cwb3 botb3 vss 54.1f
cwa4 bota4 vss 108f
cwb4 botb4 vss 108f

* fine bank, bit k is 2^k NMOS capacitor pairs on a shared control line
* Control low inverts the channels and adds capacitance, so an odd chain of three inverters drives
* each line and fine=1 lowers the frequency. The line is a virtual ground for the tank signal but
* carries the second harmonic, and the capacitance a unit adds depends on how stiffly its line is
* held, down to the drive of the last inverter's input through its Miller capacitance. The last
* two stages therefore have one unit inverter per unit pair in every group.
* Unit 0.78/0.15 gives about 105 kHz a code at mid band (tt, own sweep).
xfp0 vdd vss fine0 fpre0 eurilo_dco_inv
xfq0 vdd vss fpre0 fdrv0 eurilo_dco_inv
xfi0 vdd vss fdrv0 fctl0 eurilo_dco_inv
xfa0 fctl0 ta fctl0 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14
xfb0 fctl0 tb fctl0 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14

xfp1 vdd vss fine1 fpre1 eurilo_dco_inv
xfq1 vdd vss fpre1 fdrv1 eurilo_dco_inv m=2
xfi1 vdd vss fdrv1 fctl1 eurilo_dco_inv m=2
xfa1 fctl1 ta fctl1 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=2
xfb1 fctl1 tb fctl1 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=2

xfp2 vdd vss fine2 fpre2 eurilo_dco_inv
xfq2 vdd vss fpre2 fdrv2 eurilo_dco_inv m=4
xfi2 vdd vss fdrv2 fctl2 eurilo_dco_inv m=4
xfa2 fctl2 ta fctl2 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=4
xfb2 fctl2 tb fctl2 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=4

xfp3 vdd vss fine3 fpre3 eurilo_dco_inv
xfq3 vdd vss fpre3 fdrv3 eurilo_dco_inv m=8
xfi3 vdd vss fdrv3 fctl3 eurilo_dco_inv m=8
xfa3 fctl3 ta fctl3 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=8
xfb3 fctl3 tb fctl3 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=8

xfp4 vdd vss fine4 fpre4 eurilo_dco_inv
xfq4 vdd vss fpre4 fdrv4 eurilo_dco_inv m=16
xfi4 vdd vss fdrv4 fctl4 eurilo_dco_inv m=16
xfa4 fctl4 ta fctl4 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=16
xfb4 fctl4 tb fctl4 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=16

xfp5 vdd vss fine5 fpre5 eurilo_dco_inv m=2
xfq5 vdd vss fpre5 fdrv5 eurilo_dco_inv m=32
xfi5 vdd vss fdrv5 fctl5 eurilo_dco_inv m=32
xfa5 fctl5 ta fctl5 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=32
xfb5 fctl5 tb fctl5 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=32

xfp6 vdd vss fine6 fpre6 eurilo_dco_inv m=4
xfq6 vdd vss fpre6 fdrv6 eurilo_dco_inv m=64
xfi6 vdd vss fdrv6 fctl6 eurilo_dco_inv m=64
xfa6 fctl6 ta fctl6 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=64
xfb6 fctl6 tb fctl6 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=64

xfp7 vdd vss fine7 fpre7 eurilo_dco_inv m=8
xfq7 vdd vss fpre7 fdrv7 eurilo_dco_inv m=128
xfi7 vdd vss fdrv7 fctl7 eurilo_dco_inv m=128
xfa7 fctl7 ta fctl7 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=128
xfb7 fctl7 tb fctl7 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=128

* control lines (wire estimate)
cwf0 fctl0 vss 1f
cwf1 fctl1 vss 1f
cwf2 fctl2 vss 1f
cwf3 fctl3 vss 1f
cwf4 fctl4 vss 2f
cwf5 fctl5 vss 4f
cwf6 fctl6 vss 6f
cwf7 fctl7 vss 10f

.ends eurilo_dco

* bank driver
.subckt eurilo_dco_inv vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends eurilo_dco_inv
