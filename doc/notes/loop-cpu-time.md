# CPU time of the transistor loop

The whole loop deck holds every analog block as transistors, the logic through d_cosim and one kit inverter for each logic output. Its time step is set by the 6.5 ps maximum that the DCO needs (about 50 steps a cycle), and ngspice takes about 4 Newton iterations at every step. The step limit, not the error control, sets nearly every time point, so the cost of a nanosecond is the cost of evaluating and solving the whole deck about 600 times.

## Where the time goes

The table comes from decks cut down from the loop bench's own deck and run for 10 ns from the operating point at tt on the schematic (`ngspice -b`, one thread, outside signoff, with the circuits of 20 December 14:29). Codes are held by DC sources where the logic is left out. The machine was shared, so figures move by about 15% between repeated runs.

| Deck | Equations | Transient CPU, s per simulated ns |
|---|---|---|
| Bias, coil, DCO, buffer and MMD | 2054 | 1.55 |
| The same with the reference buffer and DTC | 2492 | 2.50 |
| Bias to MMD with the PFD, no DTC | 2575 | 2.70 |
| Bias to MMD with DTC, PFD and TDC | 5671 | 6.77 |
| Whole loop deck (logic, bridges and 25 inverters added) | 6196 | 7.92 |
| Whole loop deck with `.options klu` | 6196 | 5.73 |
| Whole loop deck without the TDC, with KLU (placement run) | | 2.91 |
| Bias to MMD with KLU (DCO gain runs) | | 1.22 |

The TDC holds 496 of the deck's roughly 1000 transistors and 3100 of its 6200 equations, and it costs about 4.1 s of the 7.9 s a nanosecond, although it is idle for most of each reference cycle. The DTC costs about 0.95 s, the PFD 0.2 s and the logic with its bridges and inverters about 1.1 s.

Device evaluation is about 60% of the time and the sparse factor and solve about 30%. The KLU solver cuts the factor and solve from 25 s to 6 s in the 10 ns run and gives the same result, so every deck of the bench now sets `.options klu`. None of these settings saved time beyond the spread between runs: `bypass=1`, `reltol=2e-3` (the iteration count stayed at 4 a point), bridge delays of 1 ps, resistors in place of the 25 output inverters, and fewer saved vectors.

## Charge tolerance

The TDC bench needs `chgtol=1e-16` to place its tap edges within 0.5 ps. In the whole loop deck that setting raised the time points from 1594 to 5750 in 10 ns and the cost to 17 s a nanosecond with KLU, so the loop deck keeps the default and the 6.5 ps step limit. The loop bench instead counts the conversions whose TDC count differs from the analog phase error at the PFD inputs by more than one count or in sign, and prints that count with each run.

## Bench time at tt

The gain runs (the DTC step, the TDC step and the DCO at two fine codes) now run as parallel ngspice processes, at most three at once with one thread each. The DCO is read 50 ns after the operating point (see loop-settled-start.md), so a DCO gain run lasts 60 ns. The old first placement run (fb timing held in reset) is replaced by the fb edges of the DCO gain run nearest the preset, scaled to the preset frequency. The placement run is the whole loop deck with alpha and beta at zero, because only the same deck repeats the loop's fb edges (see loop-placement-ss.md). Until that change it left the TDC out, which is the run in the table below.

The settling run at tt holds the logic in reset for the DCO's settling time and then runs 32 reference cycles. The ten-cycle runs at ss and ff run 10 cycles after the same hold.

The run `signoff sim signoff/eurilo.toml loop --corner tt -j 1 --out /tmp/loop_runs/trial2` (schematic, 20 December 15:07) took 2986 s of wall time and 3217 s of CPU.

| Run | Simulated time (ns) | CPU (s) |
|---|---|---|
| gain_dco_c12_f64, gain_dco_c12_f192 (side by side) | 60 each | 191.3, 186.0 |
| gain_tdc (beside them) | 62 | 107.1 |
| gain_dtc | 56 | 4.6 |
| place_ref (no TDC) | 104 | 356.2 |
| loop | 392 | 2371.8 |

The loop run cost 6.05 s of CPU a simulated nanosecond, against 8.7 s before KLU. The gain runs of the DCO cost about 3.1 s a nanosecond, more than the bias-to-MMD deck alone, because they carry the logic, its bridges and inverters and the PFD to start up exactly as the loop does.

## Bench time with the MMD restart and the behavioural comparison

The DCO is now read 40 ns after the operating point, where it has settled to within about 10 kHz, so a DCO gain run lasts 50 ns and the logic is held for 7 fb edges. Each deck restarts the MMD on one reference edge at 5 ns (see loop-placement-ss.md), and the behavioural loop of the comparison runs three short decks of a few seconds each. The runs below are `signoff sim signoff/eurilo.toml loop --corner CORNER` on clean clones (tt on commit 8b81bae, ss on commit 18551bd, ff on commit e31c922), with other runs sharing the machine.

| Run | tt CPU (s) | ss CPU (s) | ff CPU (s) |
|---|---|---|---|
| gain_dco (two, side by side) | 147.0, 147.3 | 150.5, 152.5 | 141.5, 139.8 |
| gain_tdc | 94.0 | 82.2 | 93.6 |
| gain_dtc | 11.8 | 13.3 | 10.6 |
| place_ref, whole deck | 569.8 | 617.3 | 619.3 |
| behavioural loop, three decks | 10.3 | 10.6 | 5.4 |
| loop | 1937 (32 cycles) | 894 (10 cycles) | 921 (10 cycles) |
| whole bench | 2917 (2716 s wall) | 1921 (1823 s wall) | 1932 (1697 s wall) |

The tt run stays under the bench's 85-minute limit, but the ss and ff runs take about 32 minutes against the 20 that the plan allows. The placement run and the loop run each simulate the reset hold again from the operating point, because ngspice cannot continue a transient from a saved state, and the TDC still costs about half of every nanosecond.

