# Settled start of the transistor loop

The first transistor loop at tt read its DCO presets from 12 ns runs and started the loop 20 ns after the operating point, while the DCO's tail bias was still recovering with a time constant of about 200 ns (loop-tt-drift.md). The loop bench now reads every DCO frequency after the DCO has settled and holds the logic in reset until the same time in the loop runs.

## Settling time

Every deck of the loop bench starts from the operating point with the bias enabled, so the DCO's settling from power-up is measured from the operating point here. It is held in `DCO_SETTLE` (50 ns) at the top of model/loop_bench.py. The DCO gain runs read the frequency over the 10 ns after `DCO_SETTLE` and over the 10 ns before it, and the bench stops with an error when the two differ by more than 50 kHz, a third of a fine step. A DCO that settles more slowly therefore fails the bench instead of giving shifted presets.

The bench run below (`signoff sim signoff/eurilo.toml loop --corner tt`, schematic, circuits of 20 December 14:48, the DCO held at coarse 12 and fine 64 by DC sources through kit buffers) shows the settling from the operating point in 10 ns windows.

| Window (ns) | Frequency (MHz) |
|---|---|
| 5 to 15 | 2949.445 |
| 15 to 25 | 2950.211 |
| 25 to 35 | 2950.266 |
| 35 to 45 | 2950.274 |
| 45 to 165 | 2950.276 to 2950.279 |

A fine step from 64 to 192 at 170 ns had settled within the next 10 ns window (2936.254 MHz, then 2936.249 to 2936.253 MHz).

## Deck of the gain runs

The DCO gain runs use the loop deck itself with the reference, DTC and TDC left out, the PFD kept as the load of fb, and the logic held in reset with the fine and coarse presets of the run. The codes therefore reach the DCO and the MMD through the same bridges and kit inverters as in the loop, which start at 0 V at the operating point and reach the presets just after time zero. A first version held the codes with DC sources through kit buffers, and its fb edges ran 3.5 ns away from the loop deck's after 170 ns, because the MMD and DCO started from different states. With the same deck, the fb edges of the gain run nearest the preset, scaled to the preset frequency, give the fb edge at which the logic leaves reset, and the placement run only corrects the remaining picoseconds. The predicted edge was 3.6 ps from the placement run's in the run of 15:07 (`--out /tmp/loop_runs/trial2`) and 2.5 ps in the run of 15:58 (`--out /tmp/loop_runs/check3`), both at tt.

The gain runs use the loop's 6.5 ps maximum step, so the trapezoidal integration shifts the DCO frequency in the gain runs and in the loop by the same amount.
