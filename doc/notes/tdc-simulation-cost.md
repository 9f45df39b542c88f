# Simulation cost of the TDC bench

The first TDC used a kit dfxtp_1 behind every mutex to hold its decision, about 920 transistors with the PFD. ngspice spent 36 s on subcircuit expansion alone before the transient started, because expansion time grows faster than the device count (2 s for 200 inverter transistors, 21 s for 800). With the time step capped at the 2 ps print step, three conversions took 350 s. The capture flip-flops were replaced by NAND latches, and the PFD and TDC now hold about 520 transistors, which expand in 12 s.

With the step left to the default error control instead, the steps on the delay lines grew to 100 ps, and the arrival at a tap moved by more than 40 ps against a 1 ps fixed-step run. The default charge tolerance (1e-14 C) is larger than the charge on a tap node. At chgtol=1e-16 the taps stay within 0.5 ps of the fixed-step run, at about 500 time points a conversion. A run of `tran 10p` with no maximum step was also slow, because ngspice then caps the step at the 10 ps print step. The bench gives 1 ns as the maximum and lets the sources' breakpoints mark the edges.

A conversion still costs about 5 s of CPU on this machine (about 10 ms a time point, a quarter of them rejected), so the 137 conversions of the sweep take about 12 minutes a corner. Coarser grids cut the time in proportion but widen the error on every code width by the same factor. Device bypass and the KLU solver each save about 5%.
