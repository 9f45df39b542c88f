# CI run time

The clean-clone CI run of commit 3cc1c1f passed in 89.7 minutes, against the 90 allowed, and the run of the following commit on the CI machine took 91 minutes and failed in the spec check. Its printed tail did not name the failing row. The rows nearest their limits were run again here on the same circuits and logic (commits 487566e and 3f32fae): the flow bench (setup slack 0.061 ns, hold 0.186 ns, no violations), the model bench at tt (spur −40.06 dBc, as before) and the loop bench at tt (20 cycles held, 0 ratio and sign errors). All of them were met, so the failing row is not known. The benches nearest their time-outs in the 3cc1c1f run were the settle bench at ff (33.4 of its 40 minutes of wall time) and the loop bench at tt (69 of 85).

## Where the time goes

signoff starts up to eight benches at once. At the start of a run the three loop and three settle benches each run three gain decks side by side, beside the flow's four threads and the model bench's two workers, so about 24 processes share the 8 cores. The run is then bound by throughput, not by the loop at tt. The wall times of the 3cc1c1f run add up to 633 minutes over its 52 runs, or 79 minutes on eight slots, close to the 83 minutes that the spec check took.

The same decks take less CPU when the machine is not full. Measured on commits 487566e and 3f32fae, with two to seven other processes running:

| Run | CPU in the 3cc1c1f CI run (s) | CPU here (s) |
|---|---|---|
| gain_dco at tt, each | 143.5, 152.3 | 95.2, 96.8 |
| place_ref of the loop at tt | 578.2 | 435.3 |
| loop run at tt | 2517.5 | 1750.0 |
| model bench at tt | 589.7 | 469 |
| flow | 4812 | 5036 |
| dco deck at tt | 6.4 to 8.9 min of wall time | 3.3 to 4.2 min of CPU |

The ngspice runs cost 1.3 to 1.5 times more CPU in the full machine, while the flow does not. The README's earlier statement that the rise since the run of commit f8c821c came from the machine is not shown by these figures. Whether the f8c821c run had a faster or an emptier machine is not known.

## What changed

- The loop and settle benches ran the same gain decks at each corner. A gain run now takes a lock on the hash of its deck (with the included files and the Verilated logic read in), and the second bench reuses the first one's log and raw file (`model/shared_run.py`). Run side by side at tt, each bench ran two of the four decks and both read the same gains. This removes about 400 to 650 s of CPU a corner.
- The dco bench's two settled runs repeated the band runs at the extremes, which now run on to 36 ns instead. With KLU the bench takes about 9% less CPU, with the same figures.
- The mmd bench stops at 150 ns, where its last fb edge is at most 146.7 ns, and saves only the vectors its measures read. With KLU it takes 0.74 to 0.81 of its CPU. The prescaler bench times 2 output periods instead of 8 (0.41 to 0.48 of its CPU). The buf bench with KLU takes about 0.83.
- Measured and not kept: `bypass=1` moved f_max by 0.05% in the dco and mmd benches, a time step above 6 ps moves every frequency by the square of the step, and KLU in the dco_settle bench flipped one of its 0.5 ns settling windows at ff.

## The run with these changes

The clean-clone CI run of commit a7b6997 passed in 74.2 minutes, with two ngspice runs of another job on the machine. The settle benches ran at 16.5 to 19.3 minutes of CPU, against 20.6 to 28.0 before, but the one at ff still took 33.2 minutes of wall time, ten minutes of it in the gain runs, which it waited for or ran beside the loop bench, and the rest slowed by the full machine, so its time-out is now 60 minutes instead of 40. The loop bench at tt took 40.7 minutes of CPU and 65.5 of wall time, and the last deck benches ended four minutes after it.
