# Flow run time

## First pass on two threads

The first complete pass of the stock flow over the logic (build/flow/try, 15,984 cells after synthesis, two threads) was stopped by its own 90-minute time-out after detailed routing had reached zero violations, while the router was rerouting the nets that the post-route antenna repair had given diodes. The CPU time of its stages was:

| Stage | CPU (min) | Where it went |
|---|---|---|
| Synthesis | 1.6 | |
| Floorplan | 1.9 | setup repair by sizing |
| Placement | 6.0 | timing-driven global placement |
| Clock tree | 9.8 | setup and hold repair after the tree, 4.4 minutes of it on setup |
| Global route | 44.1 | setup repair on global-route parasitics, about 2,500 passes that left the worst slack at -21.7 ns |
| Detailed route | 82 | pin access 19 minutes, then six iterations from 7,388 violations down to 0 |

Nearly all of the global-route time was the second setup repair, which could not move the worst paths of the fb domain (note on the logic's setup timing at the slow corner). The cure was to close the logic's paths in the RTL, not to drop the repair.

## Routing on four threads

The routing was then measured on the RTL of commit db9e1cc, copied to build/flowwork/rtl0 (15,365 cells after synthesis, a worst setup slack of -25.6 ns at the slow corner before placement). Because that RTL can't close, these runs left setup repair out (REMOVE_ABC_BUFFERS = 1 skips the floorplan's repair, and the step after the clock tree repaired hold alone). Every run is in build/flowwork/ under its name, and each ended with zero router and antenna violations. Wall times were taken while other benches shared the machine, and even the CPU times move by up to a third with that load (pin access on the same placement took 3.0 minutes of CPU in run3b and 4.3 in run5a), so only large differences count.

| Run | Change | Pin access, each call | First detailed route: violations after iteration 0, iterations, CPU | Antenna reroutes | Route stage, wall and CPU | Whole flow, wall and CPU |
|---|---|---|---|---|---|---|
| run1 | stock placement | 4.3 min wall, 17 min CPU | 7,623, 9, 56 min | 1 | 34.3 min, 121 min | 45.5 min, 137 min |
| run2 | one site of padding each side of every cell | 0.8 min wall, 3 min CPU | 5,447, 6, 30 min | 1 | 14.3 min, 49 min | 23.0 min, 62 min |
| run3a | run2's clock tree, met1's global-route capacity halved | 0.9 min wall, 3.4 min CPU | 4,425, 5, 30 min | 2 | 18.7 min, 64 min | |
| run3b | run3a with a second antenna repair at a 20% margin after global routing | 0.8 min wall, 3.0 min CPU | 4,396, 6, 28 min | 1 | 14.7 min, 50 min | |
| run3c | run3a with diodes alone at a 20% margin after global routing | 0.9 min wall, 3.6 min CPU | 4,448, 6, 30 min | 1 | 15.8 min, 54 min | |
| run4 | run3b with timing-driven placement's resizing discarded (GPL_KEEP_OVERFLOW = 0) | 1.2 min wall, 4.7 min CPU | 4,579, 8, 30 min | 1 | 15.9 min, 56 min | 23.4 min, 66 min |

Pin access is the first cost that padding removes. The router builds access patterns for each group of abutting cells, and without padding the 18,945 cells of run1 formed 11,806 groups. With one site each side every cell is its own group, and the same placement took 53 s instead of 4 min 14 s on four threads (build/flowwork/pa). The router runs pin access once in global routing and again at the start of every detailed-route call, so the saving counts three times in run1.

The first three detailed-route iterations each reroute the whole design whatever the number of violations, at about 2.2 minutes of wall time and 8 to 10 minutes of CPU each. They set the floor of the stage, and it follows the number of nets and the wire length rather than the violations. Halving met1's capacity in global routing (run3a against run2, the same placement) moved wiring from met1 to met3 and cut the violations after iteration 0 by a fifth, but the first detailed route took the same CPU time. It is kept because fewer violations leave less to the last iterations.

Every antenna left after detailed routing costs another routing call (pin access and an incremental reroute, 3 to 4 minutes of wall time). Run5a (run3b without the repair after detailed routing) left three nets, with side-area ratios of 880, 636 and 478 against a limit of 400 on met2 and met3. These are 1.2 to 2.2 times the limit on nets that global routing had judged clean at a 20% margin, so no margin on the global routes removes that pass, and neither antenna setting of run3b or run3c was kept.

Discarding the resizing of timing-driven placement (run4) removed 3,460 cells and shortened placement from 4.5 to 3.3 minutes, but it did not shorten routing, and the worst setup slack at the slow corner fell from -26.4 to -29.6 ns. It was not kept.

Hierarchical synthesis (SYNTH_HIERARCHICAL = 1) was measured on the same RTL with flow/synth_sta.tcl: 16,096 cells and a worst slack of -25.61 ns at the slow corner (TNS -4882 ns), against 15,365 cells and -25.64 ns (TNS -4629 ns) flat. It shortens no path, so synthesis stays flat.

## On the pipelined logic

The pipelined logic of commit d670201 (copied to build/flowwork/rtl1 before it was committed, with only eurilo_loop.sv different, which eurilo_logic does not use) went through the committed configuration in run6, with the second repair on the global routes still skipped. The repair after the clock tree found 11 failing setup endpoints (-0.22 ns) and took 13 s. The global routes then read -0.68 ns (fb_logic.band_tracker.partial[17]), and the routed logic ended at -0.054 ns at the slow corner with zero router and antenna violations. Run7 repeated the routing from run6's clock tree with the second repair on. It fixed 14 endpoints in 11 s and the routed logic read +0.252 ns (slow) and +0.213 ns (fast) of setup slack and +0.480 and +0.197 ns of hold slack, so the flow keeps that repair.

| Run | Synthesis | Floorplan | Placement | Clock tree | Route | Finish | Whole flow, wall and CPU |
|---|---|---|---|---|---|---|---|
| run6 | 1.4 min | 0.8 min | 4.0 min | 1.2 min | 18.2 min | 1.8 min | 27.4 min, 74 min |
| run7 | | | | | 20.4 min | 1.5 min | |
| bench | 1.5 min | 0.8 min | 5.1 min | 1.2 min | 14.8 min | 1.2 min | 24.6 min, 63 min |

Run6 and run7 ran while the machine's load average stood between 12 and 23 on 8 cores, so their first detailed routes took 37 and 40 minutes of CPU against about 30 for logic of a similar size in run2 to run4. The bench run (`signoff sim signoff/eurilo.toml flow` into build/flowwork/bench, the RTL and configuration of commit f8cf4ed) ran at a load average of 9 to 13 and gave the same figures as run7. Its route stage was 2.3 minutes of global routing, a 9.1-minute first detailed route and one antenna reroute. Every run on the pipelined logic needed one antenna reroute.

The bench's time-out (`minutes` in signoff/eurilo.toml) must leave room for a loaded machine, on which the same stages took 27 minutes in run6.
