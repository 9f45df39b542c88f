# MMD and TDC at the crossed corners

The mmd and tdc benches were run once each, outside CI, at the two crossings of the corners. The first has slow transistors with resistors and capacitors high at -40 °C and 1.71 V. The second has fast transistors with resistors and capacitors low at 125 °C and 1.71 V. A comma in `--at` makes a sweep of one setting, so each setting takes its own `--at`:

```
signoff sim signoff/eurilo.toml mmd --corner ss --at temp=-40 --samples 0 -j 1
signoff sim signoff/eurilo.toml mmd --corner ff --at temp=125 --at vdd=1.71 --samples 0 -j 1
signoff sim signoff/eurilo.toml tdc --corner ss --at temp=-40 --samples 0 -j 1
signoff sim signoff/eurilo.toml tdc --corner ff --at temp=125 --at vdd=1.71 --samples 0 -j 1
```

The runs were made at commit 284da72, on the schematics with estimated wire loads, with each run in its own `--out` folder. The circuits and both benches are the same at 18551bd. CPU time is the user time of the whole command on a machine shared with other simulations.

## MMD

| Figure | ss, -40 °C | ff, 125 °C, 1.71 V | Limit |
|---|---|---|---|
| ratio_errors | 0 | 0 | 0 (mmd_ratios) |
| f_in_ghz | 3.253 | 3.040 | |
| power_mw | 0.652 | 0.695 | |
| retime_slack_ps | 77.3 | 126.8 | |
| CPU (min) | 6.3 | 6.9 | |

Every one of the 18 periods, ratios 16 to 31, counted its commanded ratio at both crossings.

## TDC

| Figure | ss, -40 °C | ff, 125 °C, 1.71 V | Limit |
|---|---|---|---|
| step_ps | 16.21 | 11.13 | 20 (tdc_step) |
| step_mean_ps | 10.98 | 7.23 | |
| step_min_ps | 5.3 | 0 | |
| offset_ps | -5.4 | 0.0 | |
| range_ps | 175.7 | 115.5 | |
| done_delay_ps | 12794 | 2130 | |
| sign_errors | 0 | 0 | |
| late_codes | 0 | 0 | |
| rearm_errors | 0 | 0 | |
| power_mw | 0.391 | 0.449 | |
| CPU (min) | 9.7 | 6.4 | |

No row of the specification is missed at either crossing. The largest code width stays under 20 ps at both. Against the design range of the Eurilo architecture (Blocks), 6 to 12 ps over corners and under 20 ps at the slow corner, the fast and hot crossing is inside at 11.13 ps. The slow and cold crossing reads 16.21 ps, close to the 16.95 ps of the nominal ss corner, so it counts as a slow corner. A step_min_ps of 0 at ff means a code narrower than its bracket, as the tdc bench notes describe.

## Runt done near a zero interval at ss and -40 °C

The done_delay_ps of 12794 ps at the slow and cold crossing is longer than a reference period. In the second pass the bench placed the midpoint of the sign transition's bracket at an interval of 0.0 ps, and done did not cross vdd/2 in that cycle. The bench then took the next cycle's done, and with it that cycle's code, for this conversion. The offset of -5.4 ps comes from this one misread conversion. A copy of the deck with that midpoint moved 0.5 ps further out (run directly in ngspice) read step_ps 16.40, step_mean_ps 11.33, step_min_ps 5.65, offset_ps 0.0, range_ps 181.3 and done_delay_ps 2844. The unchanged deck read step_ps 16.40 in the same way, so the misread conversion does not move the largest width. That copy had one late code, at 178.6 ps on the 16th threshold, where the last arbiter was still settling 100 ps before done.

Single conversions at the same crossing, with ref and fb 0 to 1 ps apart, show the cause. They come from the run's deck with a short control block of its own, run directly in ngspice.

| Interval (ps) | Select after ref (ps) | stop_b pulse (ps) | Pulse at stop19 (ps) | Peak of done (V) |
|---|---|---|---|---|
| 0 | 1234 | 341 | 249 | 0.69 |
| 0.02 | 1136 | 439 | 350 | 0.95 |
| 0.05 | 1060 | 507 | 416 | 1.12 |
| 0.1 | 1028 | 555 | 467 | 1.23 |
| 1 | 787 | 770 | 681 | 1.59 |

The late taps of both inputs (up_late, dn_late) rise about 800 ps after ref. At 1 ps the steering mutex has already granted the earlier input, and its select crosses vdd/2 about 12 ps ahead of the data edges. Closer to zero the mutex regenerates slowly at this corner (a time constant of about 70 to 100 ps), so the select of the later input arrives after its data edge. The stop pulse then starts at the select and still ends at the PFD reset, about 1630 ps after ref, so it is cut short. The stop line shrinks it by about 4 ps a stage, and below roughly 310 ps at stop19 the done buffer (sky130_fd_sc_hd__buf_2 into 51 fF) no longer crosses vdd/2. At exactly 0 ps the select came 434 ps after the data edges. At the nominal ss corner (125 °C) done still reached 1.53 V at 0 ps, and the other corners and the fast crossing were not tried.

In this noiseless simulation the window with no valid done is about ±0.015 ps wide, and a runt done of 0.7 to 1.2 V extends to about ±0.1 ps. In lock the TDC works within a few codes of zero, so a slow and cold part will meet this window now and then. If the interval were spread evenly over ±8 ps, about one cycle in 400 would get a done that peaks below 1 V, and that edge clocks 17 registers, which it can leave metastable. This is a hazard for the loop and not a figure of the limits file, and no circuit was changed for it, so the fix is open. Three options are to latch done so that a short stop pulse still gives a full edge, to give the steering mutex a shorter time constant at the slow and cold corner, and to lengthen the stop pulse. Note that the tdc bench counts neither a missing nor a runt done, so a check that done crosses vdd/2 once in every reference cycle would catch this case at every corner.
