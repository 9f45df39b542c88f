# PFD and TDC bench

The tdc bench (benches/tdc.sp) measures eurilo_pfd and eurilo_tdc together, as the loop uses them. Two bench sources with 50 ps edges drive ref and fb through kit inv_1 cells. The PFD outputs feed the TDC, and every TDC output carries the load of one logic register (5 fF on each q and on sign, 51 fF on done). The PFD and the TDC run from their own supply source, so power_mw is their power alone at 100 MHz.

You run it at one corner with `signoff sim signoff/eurilo.toml tdc --corner tt --samples 0`. Each run prints its progress as it decodes and ends with the figures below.

## Sweep

The reference stays at 100 MHz. The control block places one feedback edge in every 10 ns cycle, so every cycle holds one conversion. The interval is taken at the PFD inputs as the fb crossing minus the ref crossing at vdd/2, so it is positive when the feedback is late and up rises first.

The sweep is set in expected steps E, which the bench takes from the corner supply (8.0 ps at 1.8 V, 10.8 ps at 1.71 V, 7.1 ps at 1.89 V). After one warm-up conversion it runs 132 fine points E/3 apart from -21.8 E to +21.8 E, plus coarse points at ±24 E and ±26 E. The fine grid reaches past the 16th threshold even when a mismatch sample moves the PFD zero by 28 ps, and it steps over zero, where the sign mutex has no right answer. A wrong E only changes the resolution and the range of the sweep, and the figures show it.

Each conversion is decoded twice. The first sample is taken 100 ps before done rises, as a register clocked by done would take it. The second is taken 2 ns after done.

## Figures

Thresholds are located by code density on each sign, from the fine points only. The 16 thresholds of each sign and the sign boundary (where the sign output flips) give 16 codes on each side of zero.

| Figure | Meaning |
|---|---|
| step_ps | Widest of the 32 codes between the sign boundary and the 16th threshold of each sign |
| step_mean_ps | Sum of the two 16th thresholds over 32 |
| step_min_ps | Narrowest of the 32 codes |
| offset_ps | Code-1 threshold for a late feedback minus the one for an early feedback |
| range_ps | The smaller of the two 16th thresholds |
| done_delay_ps | Largest time from the later of ref and fb to done |
| sign_errors | Conversions beyond one mean step whose sign is wrong |
| late_codes | Conversions whose code or sign changed between the two samples |
| rearm_errors | Conversions after which done or the end of the start line was still high 0.5 ns before the next reference edge |
| power_mw | Mean power of the PFD and TDC over the sweep |

Note that a code-density threshold is only known to within half a grid step, so every width comes out as a multiple of E/3 and can be off by up to E/3 (2.7 ps at tt). step_ps and step_min_ps carry that error. step_mean_ps and range_ps are good to about E/6.

## Results

The runs below were made with `signoff sim signoff/eurilo.toml tdc --corner tt,ss,ff --samples 5 -j 2` on the schematics. Each run took 17 to 19 minutes on a machine shared with other simulations.

| Figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 10.97 | 14.88 | 9.61 |
| step_mean_ps | 8.01 | 10.57 | 7.25 |
| step_min_ps | 5.33 | 7.20 | 4.73 |
| offset_ps | -0.1 | -3.6 | 0 |
| range_ps | 128.1 | 169.1 | 116.0 |
| done_delay_ps | 2147 | 2811 | 1706 |
| sign_errors | 0 | 0 | 0 |
| late_codes | 0 | 0 | 0 |
| rearm_errors | 0 | 0 | 0 |
| power_mw | 0.470 | 0.441 | 0.505 |

The ss offset is one grid step (E/3 = 3.6 ps) and is within the resolution of the sweep.

The mismatch samples at tt (seeds 1 to 5 of signoff) read as follows. The same command went on to draw samples at ss and ff, and those runs were stopped unfinished.

| Figure | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| step_ps | 16.33 | 10.67 | 21.33 | 13.33 | 13.33 |
| step_mean_ps | 7.59 | 7.84 | 7.92 | 8.08 | 8.00 |
| step_min_ps | 2.67 | 2.67 | -0.23 | 5.33 | 2.67 |
| offset_ps | 11.4 | 13.4 | 0.4 | -7.6 | -0.9 |
| range_ps | 117.1 | 118.7 | 122.9 | 124.2 | 126.3 |
| done_delay_ps | 2168 | 2203 | 2216 | 2162 | 2232 |
| sign_errors | 0 | 0 | 0 | 0 | 0 |
| late_codes | 0 | 0 | 0 | 0 | 0 |
| rearm_errors | 0 | 0 | 0 | 0 | 0 |
| power_mw | 0.470 | 0.470 | 0.470 | 0.471 | 0.470 |

Sample 3 misses the limit of 20 ps on step_ps. Its narrowest code is negative, which means that its sign boundary lies beyond its first threshold on one side. The sign mutex sees the inputs before the per-input delay and steering paths, so their mismatch (up to 4.5 ps in single conversions of the same sample) and the offset of the mutex itself move the sign boundary against the zero of the lines. This was not fixed. A mutex on the two late edges, used only for the sign output, would take the same paths as the lines.

## CPU time

The bench misses its target of 1 to 3 minutes a corner by a factor of five or more. A conversion costs about 500 time points at about 10 ms each, and the time step cannot be relaxed (see tdc-simulation-cost.md). Placing each threshold to a third of a step on both signs, with room for the PFD offset, needs 137 conversions. If you need a shorter run, raise fine_step to expected/2 and cut fine_points to 88, which keeps the range and makes the error on each code width half as large again.
