# Bandwidth in lock: the gain change at lock

## Failure

The model bench read a bandwidth of 5.6 to 9 MHz at tt (6.2 to 8.7 MHz worst over the corners) against 1.3 to 3.0 MHz, with α and β from the closed form for 2 MHz at the TDC's nominal gain. Halving both by hand gave 3.8 to 4.7 MHz, and dividing them by four from reset stopped the cold start at 29.000 at tt and at every bandwidth fraction at ff (never locked in 6000 cycles).

## Cause

The trace of the event-driven loop at 29.000 in lock (tt fit of the model bench, CI of commit 0f1ae2f) puts the TDC input on three clusters: 0, −5.5 and +6 ps, each about 1 ps wide. The DTC delays the reference in whole DTC steps (5.49 ps at tt against an 8.0 ps TDC step), so the dither and the error feedback can only move the TDC input by whole DTC steps, and half of the conversions sit within the 0.5 ps reference jitter of the sign boundary. There the TDC acts like a sign detector: the code jumps by one step across zero within about a picosecond. Fitting the linear loop of the coefficient script to the model's measured closed-loop response gives a TDC gain of about 2.1 times the nominal one at the reset words, and about 3 times once α and β are lowered, because a sign detector's gain grows as the loop holds its error closer to zero.

## Fix

α and β stay the closed form at the nominal gain during band search, acquisition, calibration and lock detection, where the errors span several codes; that keeps the cold start near 8.4 us at tt. On entry to LOCKED the logic multiplies them by a new register, LOCKSCALE (Q1.10), the inverse of the TDC gain in lock (register table of the logic). model/lock_gain.py measures that gain: the bandwidth runs of the model bench with six seeds, a least-squares fit of the TDC gain per fraction, and the largest over the fractions. Set from its own measurement the word creeps up by about 3 % a run from 310 and has no fixed point, so the script takes the mean of the largest gains over a fixed series of four runs. The record is model/lock_gain.txt.

## Result

The series from 310 read largest gains of 3.12, 3.03, 2.93 and 2.85, so the word is 343 (1/2.98). With it the model bench (signoff sim at each corner) reads 1.40 to 2.95 MHz at tt, 2.14 to 2.90 MHz at ss and 0.56 to 2.58 MHz at ff over the six fractions, and the cold start locks within 8.6 us at every corner. The near-integer fraction 29.000122 (NFRAC 8) is the lowest at tt, because its slow residue sweeps the DTC's INL through the TDC input, which spreads it and lowers the TDC gain there.

At ff the row misses at 29.5 (0.56 MHz) and 30.000 (0.63 MHz). The calibration scales α and β by the calibrated DTC word against its reset value, because the architecture takes the DTC and TDC steps to track over corners. They do not at ff: the DTC step falls to 0.61 of its tt value and the TDC step only to 0.88, so the words in lock end about 0.7 times too low. A variant that dropped the calibration scale in lock (LOCKSCALE alone) was run with the event-driven model on the same fits: ff rose to 1.05 MHz at 29.5 but 29.000 at tt rose to 3.14 MHz, and the word that its own series gave (329) moved each fraction by up to 0.3 MHz, so it was not kept.

The first version of the change dropped lock in the logic bench's drift cases, where the DCO steps by 3 MHz after lock: at a third of the acquisition words the loop could not follow the 10 ps a cycle of phase ramp before four codes saturated. A conversion of four steps or more in lock now returns the filter to the acquisition words for 64 conversions, and both cases pass.

## What would remove the cause

A DTC step well below the TDC step, or a TDC whose count thresholds sit at whole steps with a dither of two steps peak to peak, would make the TDC gain near zero its nominal value at every fraction, so one closed form would hold. Neither is made here.

## The fine code's rounding

The fine code is the filter's output rounded to a whole code, and the proportional step in lock is below one code, so the bandwidth in lock also depends on where the target falls between fine codes. The note on the bandwidth at the fast corner gives the measurements and the three attempts at ff.
