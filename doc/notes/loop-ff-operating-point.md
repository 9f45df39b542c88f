# Operating point of the whole loop deck at ff

In the CI run on commit 383c1a6 the placement run at ff, which is now the whole loop deck with the TDC, failed its operating point. ngspice reported a singular matrix at the buffer node xbuf.an, dynamic gmin, true gmin and source stepping all failed, and it fell back to a transient operating point. The run had used more than 37 minutes of CPU before reaching its first reference edge, against about 11 minutes for the same run at tt and ss.

The node an is the gate of the buffer's first self-biased inverter behind its coupling MIM, so at DC it is held only through the 37 kOhm feedback resistor from the inverter's output. The buffer bench, the DCO gain runs of the loop bench (bias, coil, DCO, buffer, MMD and PFD) and the placement run without the TDC of the run on commit a865cdb all converged at ff with gmin stepping, so the failure needs the rest of the deck. The cause is not found yet. The first things to try are a defined DC path at an and bn that does not depend on the inverter's own gain, and an operating point solved with the logic's outputs held, before looking at the TDC.

The loop bench's time limit is 45 minutes, so this run stops there and does not set the length of CI.
