# DTC simulation settings

The bench needs delays accurate to a few hundredths of a picosecond. With reltol 1e-4 and a 20 ps maximum step, the steps scattered by 0.1 to 0.2 ps rms at ff and the bench printed a DNL of 0.6 ps where a run with a 5 ps maximum step gave 0.05 ps. The default reltol of 1e-3 also stopped one 1.3 µs run with a time step too small. The bench now uses reltol 5e-6 with a 200 ps maximum step, which leaves about 0.01 ps rms of scatter and takes 2.1 to 2.5 minutes of CPU per corner.

Runs made directly with ngspice outside signoff did not match signoff. The same netlist gave a code-0 delay of 1257 ps against 1054 ps, a history of -37 ps against -0.03 ps, and a static deck did not reach an operating point. signoff starts ngspice with `set ngbehavior=hsa` and a few other settings. You should rerun a scratch deck with the start-up file that signoff writes in its spice folder before you trust its figures.

An `m=` multiplier on an instance of a subcircuit of our own, holding a MIM and a switch, did not multiply the MIM in such a run, and the full scale came out 8 ps. The cell now puts `m=` and `mult=` on the kit device lines, which multiplies them in either mode and scales their mismatch.
