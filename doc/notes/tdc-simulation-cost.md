# Simulation cost of the TDC

The first TDC used a kit dfxtp_1 behind every mutex to hold its decision, about 920 transistors with the PFD. ngspice spent 36 s on subcircuit expansion alone before the transient started, because expansion time grows faster than the device count (2 s for 200 inverter transistors, 21 s for 800). With the time step capped at the 2 ps print step, three conversions took 350 s. The capture flip-flops were replaced by NAND latches. The TDC now holds 496 transistors (256 of them in the tap arbiters) and the PFD 86.

## Time step in the bench

With the step left to the default error control, the steps on the delay lines grew to 100 ps, and the arrival at a tap moved by more than 40 ps against a 1 ps fixed-step run. The default charge tolerance (1e-14 C) is larger than the charge on a tap node. At chgtol=1e-16 the taps stay within 0.5 ps of the fixed-step run, at about 550 time points a conversion. A run of `tran 10p` with no maximum step was also slow, because ngspice then caps the step at the 10 ps print step. The bench gives 1 ns as the maximum and lets the sources' breakpoints mark the edges.

A middle value does not help. In eight conversions at tt, chgtol=1e-15 took 2457 time points against 4503 at 1e-16, but it moved the interval at the line inputs by up to 3 ps and the interval at the PFD inputs by 0.5 ps. The bench stays at 1e-16.

## Conversions in the bench

A conversion costs 7 to 8.5 s of CPU on this machine while it is shared with other simulations. The earlier bench located every threshold by code density on a grid a third of a step apart, which took 137 conversions and 17 to 19 minutes a corner. The bench now brackets each transition of the decoded level and bisects it once (tdc-bench.md), in about 75 conversions. Its thirteen runs at tt, ss and ff, with and without mismatch, took 7.4 to 9.6 minutes of CPU each. The brackets end at half a step or less, against a third of a step before, so the code widths carry up to E/2 of error instead of E/3. A third bisection would bring them to a quarter step for 34 more conversions, about 4.5 minutes a corner.

## Cost in the whole loop

In the loop deck the time step is held at 6.5 ps by the oscillator, so the TDC costs the evaluation of all its devices at every step, idle or not. A deck of the PFD and TDC alone (two conversions in 20 ns at tt, `.tran 2p 20n 0 6.5p`, the loop deck's default tolerances) took 3138 time points and about 9890 Newton iterations, with 32.5 s of transient CPU before the mismatch fix and 36.5 s after it when run at different times (1.6 and 1.8 s per simulated nanosecond). Run again back to back, they took 29.7 s and 26.0 s (1.5 and 1.3 s per nanosecond). The two designs have the same number of devices and took the same number of iterations, so these differences are the load of the shared machine and not the circuit. The fix removed four inverters from each input path and added a mutex and latch for the sign, which leaves the count unchanged.

The tap arbiters are where the devices are. Half of each arbiter is the NAND latch that keeps the decision after the line pulses end. A mutex whose pull-ups are precharged by a rearm signal would hold its own decision and drop about 96 transistors, a fifth of the TDC. The code would then only be held from done until the rearm, and the loop bench reads it 1 ns after done, so this was not tried here.
