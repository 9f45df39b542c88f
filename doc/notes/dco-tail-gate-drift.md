# DCO frequency drift after start-up

After the tank was kicked, the frequency kept rising for about 10 ns. At ff it was 5 MHz below its final value 3 ns after the kick, and the tail gate (the ibias node) moved from 1.052 V to 1.064 V over the same time (from 0.971 V to 0.977 V at tt). The second harmonic on vtp reaches the tail gate through the Cgd of the 550 µm tail device, and the diode-connected PMOS rectifies it.

A 47 kΩ and 1.6 pF filter now sits between the diode and the tail gate. The gate then keeps the diode's DC level, and 3 ns after the kick the frequency is within 0.3 MHz of its final value. The filter recovers slowly (75 ns) from a step of the common mode, which is one reason the bench kicks the tank differentially (see dco-bench-kick.md).

The filter was later removed. Its resistor also isolated 2.3 pF of tail gate, so the gate recovered from start-up with a time constant of about 200 ns and drifted the DCO by 4.6 MHz in the first transistor loop. The MIM now sits directly on the diode node. In a scratch transient at tt the gate moved by less than 0.2 mV between the codes tried, and it settles with the diode node's time constant of about 8 ns (see dco-settling.md).
