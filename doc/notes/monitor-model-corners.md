# Monitor row at the slow and fast corners

The model bench reads the monitor once in lock at 2.88, 2.95 and 3.02 GHz, from the event-driven model with the logic and the corner's own fit, and prints the worst error as `monitor_error_ppm`. The error is the reading (MONCOUNT × 32 / 40.96 µs) against the DCO's mean frequency between the reference edges that open and close the gate, taken from the phase trace. Every reading is the nearest whole count to 128 × the ratio, within the gating's ±2 counts.

## Runs that stopped

The first runs at ss and ff stopped before the monitor row could be judged. At ff the bench ended with exit 1 because noise-budget runs (29 + 2 LSB) and bandwidth runs (29 + 8 LSB) lost lock in their windows, and at ss the fit of the DTC failed (the DTC law missed a held-out code by −0.160 ps). Both runs simulated a drawn DTC, the ff run a trial with a pfet across each plate tie whose step at ff was 2.72 ps, the ss run the extracted layout. The failing ff runs were repeated from their own case files with the event-driven model built from the RTL without the monitor, and their phase traces were identical, so the monitor did not cause them. The causes are in the notes on the plate memory at ss, on calibration from a word twice too large and on the extracted DTC in the loop.

## Result

With the DTC's schematic in the benches, `signoff sim signoff/eurilo.toml model --corner CORNER` completes at every corner:

| Corner | 2.88 GHz | 2.95 GHz | 3.02 GHz | monitor_error_ppm |
|---|---|---|---|---|
| tt | 3687, +162.7 ppm | 3776, +0.0 ppm | 3866, +103.5 ppm | +162.65 |
| ss | 3687 | 3776 | 3866 | +162.60 |
| ff | 3687 | 3776 | 3866 | +162.64 |
