# Gate capacitance in the gm/ID sweep

The first gm/ID sweep read cgg from the BSIM4 operating-point value (`@m...[cgg]`) in a DC sweep. For nfet_01v8 at W = 5 µm, L = 0.15 µm and VGS = VDS = 0.9 V at tt this gave 3.91 fF, while the imaginary part of the AC gate current at 100 MHz gave 6.31 fF. The operating-point value leaves out the overlap and fringe capacitance, so fT came out about 60% high.

model/sizing.py now steps VGS in a control loop and runs a one-point AC analysis at 1 MHz at each step. Every device has its own 0 V gate ammeter, and cgg is taken as the imaginary gate current over 2πf. The whole sweep still costs under 2 s of CPU per corner.
