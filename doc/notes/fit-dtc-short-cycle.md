# DTC delays in a short run

The block fit must give the model a delay for every DTC code from a run of a few tens of seconds. Two ways of getting there failed before the present one.

## Shorter reference cycle

The first DTC run of the fit stepped through all 128 codes with a 7 ns reference cycle (3.5 ns high, 3.5 ns low) in place of the loop's 10 ns. At ss the ramp did not recharge within the 3.5 ns low phase. Code 0 right after code 127 read 19 ps shorter than code 0 at the start, and the INL against the end-point line peaked at 1.15 ps with a ragged shape, against 0.58 ps from the dtc bench. The ramp pfet brings the ramp back to vdd only within the loop's 5 ns low phase (see the note on DTC ramp recharge). The run also took 215 s of CPU, because the tight relative tolerance that the delays need (5e-6) costs about the same per reference cycle whatever its length.

## Every code at the loop's cycle

With the loop's 10 ns cycle the full sweep of 129 cycles gave the right INL at tt (peak 0.68 ps, within 0.11 ps of the dtc bench, whose input edge differs), but it took 163 s of CPU, half of the fit's budget.

## Fix

The fit keeps the 10 ns cycle and measures 18 codes in rising order: 0, every bit alone, 127 and a few between, plus four held-out codes (21, 53, 74 and 106). The delay of every code then comes from a law with a delay for each bit and a quadratic bow in the total, which is what the ramp and the restoring stage give. Fitted on 14 codes of the full tt sweep, the law gave every one of the 128 codes within 0.05 ps (0.018 ps rms). The run costs 20 to 30 s of CPU, and a held-out code more than 0.15 ps from the law stops the fit.

## Two cycles a code on the extracted layout

With the extracted DTC the fit at ss stopped: the law missed a held-out code by 0.160 ps. At ss a plate released by the code before is not yet back at its steady level when the next edge arrives, so the first edge after a release comes early by about 0.08 ps for each released unit (note on the DTC plate memory). Each code of the fit now holds for two reference cycles and only the second is measured, so the law is the static one. The memory itself is left out of the model and listed in `signoff/pending`. The run is about twice as long.
