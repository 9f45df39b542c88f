* Eurilo LC DCO
.subckt eurilo_dco vdd vss ta tb ibias coarse4 coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0

* tail mirror, 1:55 from the 100 uA bias sink
* The complementary stack leaves the tail about 0.28 V at tt, near the knee of this device, so it
* gives about 4.1 mA at tt rather than the 5.5 mA of the ratio (5.0 mA at ff in the highest band).
* The current then follows the supply as well as the bias.
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt vtp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=55

* tail gate decoupling, 1.6 pF at the diode
* The second harmonic on vtp reaches the tail gate through its Cgd and the diode rectifies it.
* The MIM sits directly on the diode node, whose 1/gm of about 2 kOhm keeps the time constant near
* 8 ns, so the gate follows neither the codes nor the amplitude for long. A series resistor ahead
* of the gate (47 kOhm into 1.6 pF and 2.3 pF of gate) once left a 200 ns pole.
xct ibias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2

* cross-coupled pairs
* The PMOS pair is low-threshold. With pfet_01v8 the two thresholds at ss, -40 C and 1.71 V left
* the stack only 0.35 mA with the tail fully on, so the tank could not start in the lowest band.
* L=0.35 is the shortest the low-threshold device allows, and its extra gate capacitance is taken
* out of the fixed capacitance below.
xmp1 ta tb vtp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24
xmp2 tb ta vtp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24
xmn1 ta tb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
xmn2 tb ta vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12

* fixed tank capacitance
* All of it is NMOS gate, which follows the transistor corner by about 2%. MIM would follow the
* capacitor corner (13 to 14% between its ends) whatever the transistors do, and high MIM with fast,
* hot transistors at 1.89 V, or low MIM with slow, cold ones at 1.71 V, would take a band extreme
* out of range. The gate capacitance rises with the tank's common mode, which follows the supply
* when hot, so the top band is lowest at ff, 125 C and 1.89 V. 206 fingers leave it about 24 MHz
* above 3.02 GHz there.
* L=0.3 keeps the channel resistance low (Q about 60 at 3 GHz by hand). Note that the kit model
* has no channel resistance at this frequency, so this loss is missing from simulation.
xmxa vss ta vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=206
xmxb vss tb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=206

* wire estimate
cwta ta vss 30f
cwtb tb vss 30f
cwtp vtp vss 10f
cwib ibias vss 5f

* coarse bank, bit k is 2^k units of MIM - switch - MIM
* Unit MIM 4.8 um (about 49 fF) brings the lowest band below 2.88 GHz with low MIM on slow, cold
* transistors at 1.71 V, and gives coarse steps of 12 to 23 MHz over the corners, so the fine range
* still overlaps the next band by at least 30%. Each MIM has its bottom plate (c1)
* on the switch side, so the bottom-plate capacitance loads the switch node and not the tank.
* Unit switch 4x 4/0.15 is 48 Ohm at tt, a branch Q of about 46 with the 4.8 um plates.
* An off switch has its nodes pulled to vdd through the resistors from coarseb, which reverse-biases
* its junctions. Their capacitance is in series with the MIM, so the node voltage sets the frequency
* and the nodes must settle within a few ns of a code change. The resistors are about 25 kOhm per unit
* (under 2 ns with the node's 65 fF, about 4 ns in the bench with the drivers and junctions), and
* with every bit off they add about 9% to the tank loss.
* When a bit is on, the pull-downs hold its nodes at vss, which keeps the switch resistance from
* drifting while the resistors discharge the node and keeps the junctions from pumping it below vss.
* Note that neither m nor mult multiplies a kit resistor here, so the larger bits use wider ones.

xci0 vdd vss coarse0 coarseb0 eurilo_dco_inv
xcma0 ta bota0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcmb0 tb botb0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xms0 bota0 coarse0 botb0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xra0 bota0 coarseb0 vss sky130_fd_pr__res_high_po_0p35 l=24
xrb0 botb0 coarseb0 vss sky130_fd_pr__res_high_po_0p35 l=24
xpa0 bota0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb0 botb0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xci1 vdd vss coarse1 coarseb1 eurilo_dco_inv units=2
xcma1 ta bota1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=2
xcmb1 tb botb1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=2
xms1 bota1 coarse1 botb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xra1 bota1 coarseb1 vss sky130_fd_pr__res_high_po_0p35 l=11.5
xrb1 botb1 coarseb1 vss sky130_fd_pr__res_high_po_0p35 l=11.5
xpa1 bota1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xpb1 botb1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

xci2 vdd vss coarse2 coarseb2 eurilo_dco_inv units=4
xcma2 ta bota2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=4
xcmb2 tb botb2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=4
xms2 bota2 coarse2 botb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xra2 bota2 coarseb2 vss sky130_fd_pr__res_high_po_0p69 l=12
xrb2 botb2 coarseb2 vss sky130_fd_pr__res_high_po_0p69 l=12
xpa2 bota2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xpb2 botb2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4

xci3 vdd vss coarse3 coarseb3 eurilo_dco_inv units=8
xcma3 ta bota3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=8
xcmb3 tb botb3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=8
xms3 bota3 coarse3 botb3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
xra3 bota3 coarseb3 vss sky130_fd_pr__res_high_po_1p41 l=12
xrb3 botb3 coarseb3 vss sky130_fd_pr__res_high_po_1p41 l=12
xpa3 bota3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xpb3 botb3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8

xci4 vdd vss coarse4 coarseb4 eurilo_dco_inv units=16
xcma4 ta bota4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=16
xcmb4 tb botb4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=16
xms4 bota4 coarse4 botb4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64
xra4 bota4 coarseb4 vss sky130_fd_pr__res_high_po_2p85 l=12
xrb4 botb4 coarseb4 vss sky130_fd_pr__res_high_po_2p85 l=12
xpa4 bota4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xpb4 botb4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16

* bottom plates, 15% of the MIM (wire estimate)
cwa0 bota0 vss 7.4f
cwb0 botb0 vss 7.4f
cwa1 bota1 vss 14.7f
cwb1 botb1 vss 14.7f
cwa2 bota2 vss 29.5f
cwb2 botb2 vss 29.5f
cwa3 bota3 vss 58.9f
cwb3 botb3 vss 58.9f
cwa4 bota4 vss 118f
cwb4 botb4 vss 118f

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
xfq1 vdd vss fpre1 fdrv1 eurilo_dco_inv units=2
xfi1 vdd vss fdrv1 fctl1 eurilo_dco_inv units=2
xfa1 fctl1 ta fctl1 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=2
xfb1 fctl1 tb fctl1 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=2

xfp2 vdd vss fine2 fpre2 eurilo_dco_inv
xfq2 vdd vss fpre2 fdrv2 eurilo_dco_inv units=4
xfi2 vdd vss fdrv2 fctl2 eurilo_dco_inv units=4
xfa2 fctl2 ta fctl2 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=4
xfb2 fctl2 tb fctl2 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=4

xfp3 vdd vss fine3 fpre3 eurilo_dco_inv
xfq3 vdd vss fpre3 fdrv3 eurilo_dco_inv units=8
xfi3 vdd vss fdrv3 fctl3 eurilo_dco_inv units=8
xfa3 fctl3 ta fctl3 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=8
xfb3 fctl3 tb fctl3 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=8

xfp4 vdd vss fine4 fpre4 eurilo_dco_inv
xfq4 vdd vss fpre4 fdrv4 eurilo_dco_inv units=16
xfi4 vdd vss fdrv4 fctl4 eurilo_dco_inv units=16
xfa4 fctl4 ta fctl4 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=16
xfb4 fctl4 tb fctl4 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=16

xfp5 vdd vss fine5 fpre5 eurilo_dco_inv units=2
xfq5 vdd vss fpre5 fdrv5 eurilo_dco_inv units=32
xfi5 vdd vss fdrv5 fctl5 eurilo_dco_inv units=32
xfa5 fctl5 ta fctl5 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=32
xfb5 fctl5 tb fctl5 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=32

xfp6 vdd vss fine6 fpre6 eurilo_dco_inv units=4
xfq6 vdd vss fpre6 fdrv6 eurilo_dco_inv units=64
xfi6 vdd vss fdrv6 fctl6 eurilo_dco_inv units=64
xfa6 fctl6 ta fctl6 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=64
xfb6 fctl6 tb fctl6 vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14 m=64

xfp7 vdd vss fine7 fpre7 eurilo_dco_inv units=8
xfq7 vdd vss fpre7 fdrv7 eurilo_dco_inv units=128
xfi7 vdd vss fdrv7 fctl7 eurilo_dco_inv units=128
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
.subckt eurilo_dco_inv vdd vss in out units=1
* size by units, because m on this subcircuit is ignored by the simulator
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units}
.ends eurilo_dco_inv
