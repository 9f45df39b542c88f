# Bandwidth at the fast corner and the fine code's rounding

## Failure

The model bench at ff read 0.74 MHz at 29.5 (`signoff sim signoff/eurilo.toml model --corner ff`, clean-clone CI run of commit 0fa66f4), against 1.3 to 3.0 MHz. On the tank before the DCO range repair the same case read 2.52 MHz, and every fraction at ff was in range. The row `bandwidth_fast` of `signoff/eurilo.toml` (model bandwidth at ff, 1.3 to 3.0 MHz) now holds the case. It is listed in `signoff/pending` with the figures below.

## Cause

All figures in this note are from the event-driven model (`build/event/eurilo_event`) with the model bench's bandwidth cases: 0.5 ps reference modulation at 0.25 to 12 MHz, 0.5 ps reference jitter, and the response averaged over the seeds named.

1. The fine code is the filter's output rounded to a whole code. In lock at ff the proportional step is 0.37 codes for a conversion of one half step. On this fit, 2.95 GHz lies 0.05 of a fine step from code 115 of band 14. While the integrator sits within 0.13 of a code of 115, a conversion of ±1 half step does not move the code, so the loop runs on its integral path alone. Between codes the rounding acts as a second sign detector and raises the gain. The band table of the ff fit was moved as a whole (seeds 101 to 124):

   | Move (kHz) | −54 | −27 | 0 | +27 | +54 | +81 |
   |---|---|---|---|---|---|---|
   | Bandwidth at 29.5 (MHz) | 2.65 | 2.47 | 0.74 | 1.81 | 2.31 | 2.35 |

   The fine step there is 107.6 kHz, so −54 and +54 kHz are half a step.

2. After calibration the words in lock are α and β × the calibrated DTC word's scale × LOCKSCALE. The DTC step at ff is 0.59 of its tt value and the TDC step 0.88, so the ff words are about 0.6 of the tt words (α in lock 0.367 against 0.62 at tt). Once the rounding is made linear (attempt 1), this alone puts ff at 0.8 to 1.6 MHz.

3. In lock the TDC input sits on clusters one DTC step apart (the DTC delays in whole steps), each about 1 ps wide. The TDC acts as a sign detector, and its gain for the loop's slow error is set by the width of the cluster on the sign boundary. That width comes from the reference jitter alone at an integer fraction, and from the cancellation error as well near an integer and at 29.5. With a fixed α the bandwidth over the six fractions at ff spans a factor of 2.0 to 2.5, against the 2.3 of the range.

## Attempts

None of the three attempts is in this release. Their RTL, testbenches and planted bugs are on the local branch `attempt/fine-remainder-lock-gain`.

1. **First-order error feedback on the fine code's rounding.** The rounding's remainder is added to the next cycle's sum, so the code's mean is the filter's output.
   - 29.5 at ff with the band table moved −54, −27, 0, +27 and +54 kHz read 1.01, 0.97, 0.93, 1.11 and 0.95 MHz (seeds 101 to 124). So the loop no longer hangs on where the target falls between codes.
   - Over the six fractions (seeds 101 to 112):
     - ff: 0.83 to 1.64 MHz;
     - tt: 1.39 to 2.35 MHz;
     - ss: 1.47 to 2.81 MHz.
   - The worst spur at tt (29 + 8 LSB after the 5% supply move, the model bench's case) fell from −40.04 to −38.97 dBc. The gain word there was 0.83% off the moved word at the end of the run, against 0.70%. The in-lock calibration adds the fine code's deviation to the TDC code, and the code now steps from cycle to cycle; whether that slows its tracking was not isolated.

2. **Attempt 1, plus a lock scale from the TDC gain measured in lock.** The gain is the regression of the conversion on the dither four fb cycles earlier, sign-weighted: Σ error × sign(dither) / Σ |dither|. The lock scale is a new LOCKGAIN word over that gain. With LOCKGAIN 1.07 (1096 in Q1.10), over seeds 101 to 106:
   - tt: 1.36 to 2.24 MHz;
   - ss: 1.59 to 2.71 MHz;
   - ff: 1.27 MHz (29 + 8 LSB) to 3.87 MHz (30.000).

   A form with true products (Σ error × dither / Σ dither²) read the same within 0.15 MHz at every fraction and corner over seeds 101 to 112.

3. **Attempt 2 with LOCKGAIN 1.11 (1140).** `signoff sim signoff/eurilo.toml model --corner tt,ss,ff` read:

   | Figure | tt | ss | ff |
   |---|---|---|---|
   | Bandwidth, worst (MHz) | 1.41 (29.5) | 2.72 (29.000) | 3.95 (30.000) |
   | Spur, worst (dBc) | −39.17 | −41.88 | −45.37 |
   | Jitter (ps, estimates) | 0.86 | 1.35 | 0.83 |
   | Cold start (µs) | 8.33 | 9.28 | 7.98 |

   At ff and 30.000 single seeds read 0.44 to 4.01 MHz, and the measured lock scale put α at 0.63 to 0.91 from seed to seed. At an integer fraction the loop settles on different clusters, and the dither, which moves the input by whole DTC steps, measures the gain across the clusters and not on the sign boundary. So the measured gain corrects the corner but not the fraction. LOCKGAIN 1180 read 1.38 to 4.06 MHz at ff.

The best ff figure of the attempts is 3.95 MHz at 30.000 (attempt 3). It misses, and it cost the met spur row at tt, so the release keeps the logic of commit 6198b0f. The ff figure of this release stays 0.74 MHz at 29.5.

## What would remove the cause

- The rounding's remainder carried into the next code (attempt 1), with an in-lock calibration that keeps the spur at 29 + 8 LSB after the supply move. Reading the filter's unrounded output in place of the code is one change to try; it was not run.
- A TDC transfer near zero that does not hang on the clusters: the design review's LM-1, with a dither of about ±2.5 TDC steps subtracted from the TDC word through a learned ratio r. Then the TDC's gain in lock is its nominal one at every fraction, and α and β can follow the measured TDC step.
