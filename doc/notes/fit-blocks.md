# Block fits of the model bench

The event-driven loop takes its block parameters from one fit per corner, in the schema of model/fits. model/fit_blocks.py measures the blocks at the corner that signoff gives it and fits those parameters itself, so the model bench no longer depends on figures copied from block bench logs. It runs four short ngspice decks on the kit's transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, at most two at a time with one thread each, and fits the results.

From Python you call `measure(corner, cpu)`, which runs the decks and returns the raw measurements as a dictionary, and `fit(measurements, corner_name)`, which returns the fit and a short report. The corner is a `Corner` of model/loop_bench.py, and `cpu` collects the CPU seconds of each ngspice run. Every failed simulation, missing signal, garbled log value or failed check raises `BenchError`, and the command exits with status 1.

## Running it

Under signoff the script runs as part of a command bench, which sets the SIGNOFF variables:

    python3 model/fit_blocks.py --write $SIGNOFF_DIR/fit.json

Without `--write` the fit goes to stdout after the printed figures. `--measurements FILE` also writes the raw measurements. To run it by hand, copy header.spice and cells.spice of a loop run folder into a folder of your own, set SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD (1.8, 1.71 and 1.89 V for tt, ss and ff), and point SPICE_USERINIT_DIR at a folder that holds a copy of the .spiceinit that signoff writes into build/signoff/eurilo/spice. The DTC delays in particular change without its `set ngbehavior=hsa`.

## Decks

| Deck | Circuit | Stimulus | Measures |
|---|---|---|---|
| fit_dco | bias, coil, DCO and buffer, 50 fF on each output and 20 fF for the MMD clock pin, enable and codes through kit inverters | enable at 1 ns, kicks of 0.2 µA every 4 ns until 70 ns, ten code segments over 318 ns | settled frequency of each segment, fine, coarse and power-up settling, power-up trace |
| fit_tdc | PFD and TDC, ref and fb through kit inv_1 cells, register loads on q, sign and done | nine conversions 5 ns apart | interval, code and sign, margin and resolution time at each tap, done delay and width, PFD rearm |
| fit_dtc | the loop deck's reference buffer, DTC, dfrtp_1 load, code bits through buf_2 cells | 20 reference cycles of 10 ns, two at code 0 and one at each of 18 codes | delay from ref_clk to the DTC output |
| fit_mmd | bias, coil, DCO at coarse 16 and fine 128, buffer, MMD at ratio 16, PFD on fb | 11 ns from a kick | delay from a clk_div rising edge to each fb edge |

The DCO and MMD decks use the loop deck's 6.5 ps step limit for the DCO (the MMD deck uses 10 ps, which moves the retiming delay by under 1 ps), so the band table carries the same trapezoidal error as the transistor loop. That error reads every frequency about 0.57 MHz lower than the dco bench's 6 ps step does.

## Fits

The DCO run holds power-up at coarse 0 and fine 0, the full fine step, the codes of the tank fit, the step from coarse 31 and fine 255 back to coarse 0 and fine 0, and the held-out band 12 at fine 0 and 255. Every frequency is read from a straight-line fit to the tank's zero crossings over the last 5 ns of its segment. The band table comes from a tank law: 1/f^2 quadratic in the switched load, a coarse load that is linear in the code plus a fixed part for each set bit, and a fine gain that follows the band. Seven codes fit its seven parameters. A held-out band more than 250 kHz from the law stops the fit, which catches a doubled or halved coarse bit of any weight.

Settling times are measured as in the dco_settle bench, to the end of the last 20-period window more than 50 kHz from the final frequency. Power-up is judged against the later segment at the same codes, from the enable. The oscillation starts when the swing passes half its final peak, and its offset then comes from an exponential through the power-up trace. Each time constant in the fit is the one that makes a first-order step of the measured size settle to 50 kHz in the measured time, which is what the model's DCO needs to reproduce the settling time.

The DTC's 128 delays come from a law with a delay for each bit and a quadratic bow in their sum, fitted to 14 codes and checked on four held-out codes (limit 0.15 ps). Offset, step and INL follow the hand-filled fits: the step is the full scale over 127 and the INL is taken against the line through codes 0 and 127.

Each TDC threshold is the interval at which the tap's margin (stop arrival minus start arrival) equals the arbiter offset, interpolated between the conversions on either side. Both signs are pooled. The offset is bracketed by the tap decisions and placed where the arbiters take longest to resolve. The step is the distance from the first to the last threshold over 15, the largest bin includes the first threshold, and the range is the last threshold. The done delay and width are means over the conversions, and the PFD reset delay is the time from the later input edge until the reset is released (the PFD ignores edges until then). The MMD fb delay is the mean of the rising and falling delays from clk_div. The MMD read edge stays at the planning value of 8.

## Tests

tests/test_fit_blocks.py checks the arithmetic on made-up data with known answers: the band table of a made-up tank within 1 Hz, with a curved tank and with a fine gain that drifts across the bands, a doubled bit in every position, TDC thresholds and offset from made-up margins and resolution times, conversions read from synthetic waveforms, the INL against its line, the DTC law, settling times, the power-up offset, the MMD delay, and the schema of model/fits/tt.json. Logs in tests/cases with a garbled, missing or negative DTC delay, and measurements with missing, garbled or non-finite entries, must fail.

## Results

The runs below were made by hand with the variables above, on the header and cells of the loop run folders of a CI run (whose buffer may differ from circuits/eurilo_buf.spice), at tt, ss and ff, on a machine shared with other simulations (load 6 to 11 on 8 cores). The fits are in /tmp/fit/tt.json, ss.json and ff.json, next to the hand-filled fits of model/fits, which were not changed.

| Field | tt fit | tt hand | ss fit | ss hand | ff fit | ff hand |
|---|---|---|---|---|---|---|
| f_min, GHz | 2.7229 | 2.7233 | 2.6410 | 2.6414 | 2.7732 | 2.7736 |
| f_max, GHz | 3.1160 | 3.1166 | 3.0973 | 3.0979 | 3.1105 | 3.1111 |
| band overlap, % | 57.8 | 51.2 | 53.2 | 46.6 | 62.5 | 56.2 |
| held-out band error, kHz | 11.9 | | 74.2 | | -28.8 | |
| fine settling, ns (τ) | 8.71 (1.34) | 8.28 (1.42) | 8.73 (1.33) | 8.32 (1.41) | 8.59 (1.33) | 7.78 (1.35) |
| coarse settling, ns (τ) | 21.18 (2.36) | 21.74 (2.42) | 26.26 (2.88) | 26.78 (2.94) | 17.44 (1.98) | 17.75 (2.01) |
| power-up settling, ns (τ) | 102.0 (8.4) | 102.2 (40.3) | 121.2 (10.4) | 121.3 (36.6) | 81.6 (6.8) | 90.7 (23.4) |
| power-up offset, MHz | 36.7 | 0.63 | 18.2 | -1.37 | 79.9 | 2.43 |
| start delay, ns | 46.9 | 5 | 59.5 | 5 | 31.6 | 5 |
| DTC offset, ps | 1062.2 | 300 | 1571.6 | 300 | 749.4 | 300 |
| DTC step, ps | 5.4889 | 5.4948 | 9.1271 | 9.1367 | 3.3583 | 3.3624 |
| DTC INL peak, ps | 0.688 | 0.596 | 0.687 | 0.581 | 0.640 | 0.601 |
| TDC step, ps | 8.00 | 8.57 | 10.46 | 12.50 | 7.03 | 6.80 |
| TDC largest bin, ps | 8.88 | 12.22 | 11.24 | 16.95 | 7.62 | 10.81 |
| TDC range, ps | 123.89 | 121.80 | 163.19 | 164.48 | 109.32 | 108.25 |
| TDC done delay, ps | 2128.9 | 2226.1 | 2774.9 | 2886.9 | 1693.3 | 1709.9 |
| TDC done width, ps | 384.3 | 2000 | 599.8 | 2000 | 228.0 | 2000 |
| PFD reset delay, ps | 1005.6 | 150 | 1391.6 | 150 | 761.8 | 150 |
| MMD fb delay, ps | 136.5 | 60 | 181.6 | 60 | 103.2 | 60 |
| CPU, s (DCO, TDC, DTC, MMD) | 236.1 (144.7, 48.2, 19.2, 24.0) | | 241.6 (132.8, 60.1, 27.0, 21.7) | | 265.7 (158.9, 63.8, 28.8, 14.2) | |
| wall, s | 145.4 | | 133.5 | | 159.5 | |

The hand-filled band tables differ from the fits by 1.1, 4.0 and 0.4 MHz on average (fine 0) and by up to 2.5, 6.5 and 2.5 MHz. Against the settled frequencies that the fit run simulated, the hand-filled tables are 0.2 MHz low to 1.1 MHz high at tt, 0.4 to 6.5 MHz high at ss and 2.5 MHz low to 0.8 MHz high at ff, while the fits are within 74 kHz. About 0.57 MHz of that comes from the step limit, and the rest from the start-up offsets of the dco bench's band runs, which the hand-filled tables interpolate linearly between the top and bottom bands. The least overlaps of the hand-filled fields come from single band runs that read off (the tables put them between bands 15 and 16 at tt, 16 and 17 at ss and 21 and 22 at ff), and the smooth tables of the fits put the least overlap 6 to 7 points higher.

The coarse and power-up settling times agree within 3%, except power-up at ff, where the dco_settle bench kicks the tank 40 ns after enable although the bias is up after 32 ns. The fine settling is 5 to 10% longer, because the fit steps the whole fine range (0 to 255) where the hand-filled fits took a step of bit 7. The power-up time constants, offsets and start delays differ because the fit now models the 30 to 60 ns that the bias takes to come up (see the note on DCO power-up in the block fit). The DTC offset, the PFD reset delay and the MMD delay were planning values in the hand-filled fits, and the measured ones are 1.7 to 9.3 times larger. The DTC step agrees within 0.2%, and the INL tables within 0.14 ps, because the hand-filled ones come from the dtc bench's buf_2 input rather than the loop's reference buffer. The TDC thresholds were uniform in the hand-filled fits. The fitted ones have a first threshold of about half a step (3.9, 6.4 and 3.9 ps) and bins of 6.7 to 8.9 ps at tt. At tt they are within 1.3 ps (0.64 ps rms) of a reference run of 47 conversions. The done width is the measured pulse, against a planning value of 2 ns.

A cold start at 29.5 (the logic bench's case cold_29p5) run in the event-driven model with these fits locked at cycle 1062, 1544 and 1824 at tt, ss and ff, against 1069, 1599 and 1807 with the hand-filled fits, in the same coarse bands.

## What was not run

The script has not run under signoff, because no bench in the project's configuration calls it yet. It was not run on mismatch samples or at the temperature and supply crossings. The kicks stop at 70 ns, so a corner whose bias takes longer than that to come up needs a later end. The loop runs that compare the model with the transistors were not run with these fits.
