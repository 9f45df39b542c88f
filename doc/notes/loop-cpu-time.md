# CPU time of the transistor loop

The whole loop deck holds every analog block as transistors, the logic through d_cosim and one kit inverter for each logic output. A 25 ns run of it (place_fb, the first run of the loop bench) took 217 s of CPU at tt and 214 s at ss on a shared machine, which is about 8.7 s for each nanosecond of simulated time. Most of it is spent in the DCO, buffer and MMD, which set a 6.5 ps time step for the whole deck and take about 4 Newton iterations a step. The first deck also spent 38 s on subcircuit expansion before the transient started.

The settling run at tt starts from a 45 ps phase error and runs 35 reference cycles, so the whole bench costs about 75 minutes of CPU there (the measured figure is in the README). That is over the 30 minutes a corner that the specification allows for the whole run, so the loop bench runs it at tt alone (with a bench time limit of 85 minutes) and runs ten cycles started from the locked codes at ss and ff. The settling run at ss and ff is left to the settle bench, with behavioural oscillator and dividers, which is not built yet.

A first deck started with `uic`, so the coarse bank's bias resistors were still settling during the short DCO runs that place the codes. It measured a false gap between coarse bands 15 and 16. The DCO runs now start from the operating point with a differential kick, and the bands overlap as the dco bench shows.

The ff corner is far slower. Its first placement run (25 ns) had used more than 2000 s of CPU when it was last looked at, against 268 s at tt and 252 s at ss. The operating point at ff fails to converge (gmin and source stepping both fail, on a node of the buffer), so the run starts from ngspice's transient operating point. The cause of the slow steps after that has not been found. Until it is, the ten-cycle run at ff cannot finish within the bench's time limit and loop_ratio and loop_sign stay open there.

At ss the 12-cycle loop run took 1226 s of CPU for 120 ns, about 10 s a nanosecond, and the whole bench 2137 s.
