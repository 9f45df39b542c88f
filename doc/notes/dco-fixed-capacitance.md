# DCO fixed tank capacitance

The first DCO had only the banks, the pairs and the coil on the tank, and it ran at 6.3 GHz with all codes at 0. About 1.2 pF differential had to be added. Padding with MIM was ruled out by hand, because MIM moves by +14% at ss and -13% at ff (206, 234 and 180 fF for a 10 by 10 µm plate at tt, ss and ff). With 1.2 pF of MIM padding the highest frequency at ss works out near 2.995 GHz and the lowest at ff near 2.90 GHz, so neither end of the range would hold.

The kit varactor was tried next. sky130_fd_pr__cap_var_lvt at w = 10 µm, l = 2 µm, vm = 4, two in series across the tank, added only 69 fF differential and 2.5 mS of loss at 3 GHz, a Q near 0.5.

The fixed capacitance is NMOS gate capacitance (first 234 fingers of 5/0.3 µm on each side, 206 in this release, gate on the tank, source, drain and body at vss). A 10 by 1 µm NMOS at VGS = 1 V reads 78.5, 77.1 and 79.7 fF at tt, ss and ff, so it moves by 2% at a fixed bias. Under the tank swing it is partly depleted near the bottom of each cycle, and 10 fingers of 5/0.3 µm driven with 0.72 V plus 0.65 V peak at 3 GHz read 100 fF at ss and -40 °C and 110 fF at ff and 125 °C (note on the DCO crossings). Note that the kit's BSIM4 model gives this device a Q near 700 at 3 GHz because it has no channel resistance at that frequency. A hand estimate for L = 0.3 µm gives a Q near 60, so the tank loss in simulation is somewhat optimistic.
