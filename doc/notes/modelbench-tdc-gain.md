# TDC gain in lock

In lock the phase error at the TDC is about 3 ps rms, well inside one TDC step, so the loop sees only the TDC's transfer near zero. The logic decodes a conversion as sign × (2 count + 1) half steps, which is linear there only when the count thresholds sit at whole steps from the sign boundary and the DTC dither spreads the error evenly over one step. Neither holds in the model bench's first runs with the measured block fits, and two rows miss because of it.

## What the bench saw

| Corner | Bandwidth, worst fraction | Gain word at 1 to 8 LSB above 29 | Spurs at 1 to 8 LSB |
|---|---|---|---|
| tt | 8.40 MHz (29.000), 5.6 to 8.4 MHz over all | +1.3 to +13.5 %, NFRAC 1 out of lock | −18.3 to −36.7 dBc |
| ss | 9.23 MHz (29.000) | +4.1 to +31 %, NFRAC 1 and 2 out of lock | −11.5 to −28.0 dBc |
| ff | 6.23 MHz (29.999954) | −0.7 to +1.5 % | −35.8 to −51.6 dBc |

The word walks away in lock, so these are in-lock tracking failures and not start-up calibration errors. At 29.37, 29.2001 and 0.5 + 7 LSB the same runs meet −40 dBc at every corner.

## Cause

The block fit puts the first count threshold at 3.90 ps at tt (6.36 ps at ss, 3.88 ps at ff) and the next ones about one step (8.0 ps at tt) apart, so the count thresholds sit at about (k − ½) steps. This is the half-width code 0 described in the TDC mismatch note. Within ±3.9 ps the TDC reads ±1 half step and just outside it ±3, so near zero its gain is about twice the value that α, β and FINEGAIN assume. The loop gain doubles, and the in-lock calibration, which adds the TDC code to the phase absorbed by the fine code, weighs the TDC part twice as much as it should. Near an integer the sign of that rebuilt error then no longer averages to zero against the residue, and the word walks.

The tt fit was run again with only its thresholds replaced by uniform ones at the fitted 7.99 ps step:

| tt fit | Word at NFRAC 1 to 8 | Spurs at NFRAC 1 to 8 | Bandwidth at 29.5, 29.000 |
|---|---|---|---|
| measured thresholds | +1.3 to +13.5 %, NFRAC 1 out of lock | −18.3 to −36.7 dBc | 7.68, 8.40 MHz |
| uniform thresholds | −0.5 to +0.7 % | −39.7 to −43.5 dBc | 3.81, 9.72 MHz |

With the same swap on the planning tt fit, the word at NFRAC 2 went from −0.5 % to +11.7 % over 60000 cycles, and no other fitted parameter (PFD reset, done timing, DTC, DCO, MMD) moved it.

Uniform thresholds remove the walk but not the bandwidth. The dither is the first difference of uniform values, so its spread is triangular and puts twice the density at zero that a uniform spread of the same peak-to-peak width would. At an integer fraction the error feedback adds no spread of its own, so the TDC gain there is highest, as RV-2 of the design review warned. With the planning fit (uniform 8.57 ps) the 29.37 fraction read about 3.4 MHz and 29.000 above 5 MHz.

## Fix

None is made here, because the remedies belong to the TDC and the logic:

- Move the TDC's first threshold out to a whole step (the wider trim that the TDC mismatch note mentions), or decode the count for thresholds at (k − ½) steps.
- Set α and β from the TDC gain measured in lock, as the Frequency plan section of the architecture asks, or widen the dither so that the TDC gain near zero comes back to its design value. A DITHER of 48 (3 steps) with uniform thresholds brought 29.000 down to 3.3 MHz but moved 29.5 up to 3.9 MHz in single runs, so the dither alone is not a fix.

The model bench's bandwidth and spur rows are the test. The figures above come from the hand runs of the bench at tt, ss and ff and from single runs of the event-driven model with the altered fits.

## Walk mended in the calibration

The calibration now correlates the rebuilt error linearly with the residue less its own 128-cycle average (note on the calibration bias), so an offset in the error no longer walks the word. A hand run of the model bench at tt on that RTL, with the measured tt fit, read a worst spur of −40.35 dBc (8 LSB after the supply move) against −18.3 dBc before, and the bandwidth row still reads 7.98 MHz, because the doubled TDC gain near zero remains.

## Coefficients halved, a hand run

To see how far the coefficients alone reach, the model bench was run by hand at tt (fit from `signoff sim signoff/eurilo.toml model --corner tt` on commit e0808b0, calibration of commit 759a931) with ALPHA and BETA written as 288 and 117, half their reset values, before ENABLE. The bandwidth fell to 3.80 to 4.73 MHz over the six fractions (4.73 MHz at 29.000), still above 3.0 MHz, and the worst spur improved to -50.3 dBc (30.0005) with no run out of lock. The cold start at 29.5 took 10.9 us without calibration. The bandwidth falls by less than the coefficients, because the TDC gain near zero rises further as the loop holds the error closer to zero, so the coefficients have to come from the TDC gain that the model measures in lock, as the architecture's frequency plan says, or the TDC's first threshold has to move to a whole step.
