# Flow run time

The first complete pass of the stock flow over the logic (build/flow/try, 15,984 cells after synthesis, two threads) was stopped by its own 90-minute time-out after detailed routing had reached zero violations, while the router was rerouting the nets that the post-route antenna repair had given diodes. The CPU time of its stages was:

| Stage | CPU (min) | Where it went |
|---|---|---|
| Synthesis | 1.6 | |
| Floorplan | 1.9 | setup repair by sizing |
| Placement | 6.0 | timing-driven global placement |
| Clock tree | 9.8 | setup and hold repair after the tree, 4.4 minutes of it on setup |
| Global route | 44.1 | setup repair on global-route parasitics, about 2,500 passes that left the worst slack at -21.7 ns |
| Detailed route | 82 | pin access 19 minutes, then six iterations from 7,388 violations down to 0 |

Nearly all of the global-route time was the second setup repair, which could not move the worst paths of the fb domain (note on the logic's setup timing at the slow corner). The flow now sets SKIP_INCREMENTAL_REPAIR = 1, so that repair is not run, and raises HOLD_SLACK_MARGIN from 0.1 to 0.2 ns, so that the hold repair after the clock tree keeps a margin for the change from placement to routed parasitics. Detailed routing is left as it is. Its cost follows the number of cells and violations, and it stays the longest stage.

The bench's time-out (`minutes` of the flow bench in signoff/eurilo.toml) is set from the measured run with room for a loaded machine.
