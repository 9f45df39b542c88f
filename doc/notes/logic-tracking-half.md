# Tracking at exactly one half

The logic bench's case drift_29p5 locks at NFRAC 0.5 at the tt fit, then moves the DCO 3 MHz slower and the DTC step 3% longer, and expects the tracked gain word within 1% of the endpoint word (full scale over 127) at the end of 36000 cycles. After the start-up changes that let the extracted DTC acquire at ss (calibration steps during acquisition, on every moved conversion while the shifted start-up waits, a geared step in long runs, one averaged window after a shifted start-up, the quarter-power α-β scale), the case read -1.25% (59.14 against 59.89 steps) and missed.

## Cause

At exactly one half the residue takes two values, a and a + 1/2, so tracking sees only two DTC codes (and the codes the dither and the error feedback put next to them). The word it settles on is the one that makes the TDC read the two classes alike, and the TDC, a sign detector within its first step, reads the different skews of the two codes' lattices as a gain error (note on the bias of the calibrated word). The phase a is the modulator's accumulator when the loop returns to one half after the shifted start-up, so it moves with the number of cycles that start-up took, and any change of the start-up's timing moves the word that tracking settles on.

The word at the end of the case over eight seeds (event-driven model, tt fit, `eurilo_event` on copies of the case with only the seed changed):

| seed | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 |
|---|---|---|---|---|---|---|---|---|
| logic of commit 7b2e6a3 (%) | -0.80 | -0.06 | -0.76 | -0.71 | -0.27 | -1.06 | -0.64 | -0.51 |
| this logic (%) | -1.24 | -0.43 | -0.78 | -0.78 | -0.74 | -1.00 | -1.13 | -0.52 |

The earlier logic missed at seed 20 as well. Every seed reads low in both, by 0.6 to 0.8% on average, so besides the phase there is a bias of the tracking at one half that is not explained here; the DTC's INL in the tt fit moves the word for two codes 31 apart by at most 0.26%.

Taking the new start-up pieces out one at a time did not bring seed 15 back within 1%: without the gear it read -1.24%, without the steps during acquisition -1.05%, and with steps on saturated conversions only, during acquisition and the shifted wait, -1.23%.

## Status

Not fixed. The case stays in the logic bench and misses there; it is listed in signoff/pending as logic_case_drift_29p5, which the bench prints as a listed miss and does not count in its failures. A fix would make the tracked word at one half independent of the accumulator's phase, for example by choosing the cycle of the return to one half so that the two codes sit alike on their lattices, or by taking the known quantization of the two codes out of the rebuilt error.
