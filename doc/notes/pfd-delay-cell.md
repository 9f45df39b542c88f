# PFD reset delay cell

The first choice for the PFD reset delay was the kit cell sky130_fd_sc_hd__dlygate4sd3_1. A characterization deck with that cell ran at tt but stopped at ss (1.71 V, 125 °C) before the transient started: ngspice's BSIM4 parameter check gave "Fatal: Dsub = -0.139631 is negative" and "Fatal: Pclm = -0.186547 is not positive" for the long pfet_01v8_hvt inside the cell. Any deck that instantiates the cell fails at the slow corner.

The reset path now uses sky130_fd_sc_hd__clkdlybuf4s25_1, which simulates at all three corners. With a 6 fF load it delays a rising edge by 217 ps at tt, 284 ps at ss and 172 ps at ff. The dfrtp_1 reset-to-Q time with a 10 fF load is 164, 226 and 126 ps at the same corners, so the delay is 1.26 to 1.36 times the reset-to-Q time. Both sets of figures come from a one-edge characterization deck run outside the bench.
