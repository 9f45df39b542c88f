# DCO power-up in the block fit

The hand-filled fits start the model's DCO 5 ns after the bias is enabled, 0.63 MHz above its final frequency (tt), and let that offset decay with 40 ns. Those figures came from the dco bench, whose bias is on from its operating point, and from the 102 ns settling time of the dco_settle bench. The block fit measures power-up instead, in the first segment of its DCO run.

## What the circuit does

After enable the constant-gm bias takes 30 to 60 ns to come up (31.6 ns at ff, 46.9 ns at tt, 59.6 ns at ss) before the tank can oscillate. The oscillation then starts 18 to 80 MHz above its final frequency and settles with about 6 to 10 ns, as the tail gate recovers. It comes within 50 kHz 82 to 121 ns after enable (81.6 ns at ff, 102.0 ns at tt, 121.2 ns at ss), against 90.7, 102.2 and 121.3 ns in the dco_settle bench, whose tank is kicked 40 ns after enable. The fit therefore gives the model a start delay of 30 to 60 ns and the offset at the start of oscillation. Its time constant is chosen so that the model reaches 50 kHz at the measured settling time.

## Kicks

The simulator has no noise, so a stopped tank needs a kick, and a single kick at enable decays long before the bias is up. The fit kicks the tank every 4 ns with 0.2 µA for 60 ps. The first train (2 µA until 100 ns) left a ripple of about 40 kHz with the 4 ns period of the kicks in the 2 ns windows of the power-up trace at tt. Ten times smaller kicks left the same kind of ripple, up to 200 kHz at ff, so their charge was not the cause. The cause is the breakpoints of the source: ngspice shortens its time steps at each corner of a PWL source, and with shorter steps the trapezoidal error of the tank frequency (0.125% at the 6.5 ps limit) is smaller for a moment, so the phase jumps ahead. With the train running until 100 ns, the power-up at ff read 99.3 ns, the end of the train, and 81.6 ns once it stopped at 70 ns. The kicks now stop at 70 ns, after the oscillation has started at every corner that was run and before the settling windows that count. A corner whose bias is slower than that would stop the fit with "the DCO did not start", so you should move the end of the train if you run a colder crossing.
