# Co-simulation running ahead of a rejected time step

With a `d_cosim` delay of 5 ps, the log of the 2.5 µs loop run held about 1800 messages `XSPICE time is behind vtime`, from three of the four instances. The co-simulation time was ahead of the ngspice time by up to 5.1 ps (median 5.0 ps). Only the instance with the lowest `irreversible` value, which ngspice steps last, had none. Reducing the delay to 1 ps did not help, and the co-simulations still ran up to 6 ps ahead.

An instance whose output appears more than its delay before the end of the step shortens the step. Instances that were already stepped to the end of the longer step have then run ahead of ngspice. For the behavioural blocks that means a DCO edge reaches the MMD up to one time step late, which is comparable to the 8 ps TDC step.

The deck now sets the `d_cosim` delay to 20 ps, longer than any time step in the run (the DCO model bounds the step to 6.8 ps). Every output is then delivered at its own time plus 20 ps, no step is shortened, and the same 0.6 µs test run produced no such message. The fixed 20 ps shifts the reference, fb and done by the same amount and does not enter the DTC, PFD and TDC timing, which is computed inside the blocks model.
