# Gain tracking in lock

## TDC alone near an integer

With the DTC step moved by 3% after lock at 29.001, tracking from the TDC code alone drove the word from 62.5 to 63.1 over 250 µs while the right word had fallen to 61.0. The loop follows the slow residue, so the TDC sees too little of the gain error. This is the case that the rebuilt phase error (TDC code plus the phase the loop absorbed) is there for.

## Offset in the rebuilt error

The first rebuilt error stopped tracking altogether at fraction 0.5 and swung the word by ±2% at 29.001. The absorbed phase sums (mean − fine) × FINEGAIN, and an error of δ in the mean ramps that sum by about 0.09δ half steps a cycle. With a 4096-cycle leak that left an offset of tens of half steps, so the sign of the rebuilt error stayed constant and the updates only alternated with the residue. Using the loop filter's integrator as the mean did not help: the rounded fine code averaged 0.1 code below the integrator in the trace at 30.0005, a rounding bias of a two-valued fine code.

The leak is now 512 cycles, the mean is a 4096-cycle average of the fine code that starts from the integrator, and a 128-cycle average is taken off the rebuilt error before its sign. A longer removal (1024 or 2048 cycles) still left swings of ±3% at 30.0005, because any offset that lasts half a residue period moves a sign-sign update the same way for the whole half period. With the 128-cycle removal the update follows the step of the uncorrected error at each wrap of the residue. After a 3% move the word reached the new value within ±0.25% at 29.5 in 50 µs, and came within 0.6 to 0.8% of it at 29.001, 29.999 and 30.0005 after 250 µs, still approaching. Without a move the word at 30.0005 drifted by 0.2% over 65 µs.

## Start of tracking and DCO steps

In the event-driven model the word walked by 2 to 3% after lock at 28.8 and 30.2, and after a 3 MHz step of the DCO at 29.5 tracking stood still for about 12000 cycles. Both came from the fine-code mean. At the start of tracking it begins at the integrator, about 0.1 code from the fine code's own mean, and after a DCO step it is 26 codes away, and until it catches up the rebuilt error is dominated by the ramp it leaves. Tracking now waits 1024 cycles after lock with a 256-cycle mean before it updates the word, and starts this wait again, with the mean set to the integrator, whenever the integrator moves more than 2 codes from the mean. All 19 cases of the logic bench then passed in a private build of the harness.

## Start-up stop point

The fast start-up step wanders by about ±1% around the best word, and the first stop rule (at most 32 more ups than downs in 256 updates) stopped anywhere in that range, 3% off once at 30.0005 together with the swings above. The rule is now 16 in 256, and the word at the stop is the mean of that window. In the closed-loop testbench the words read about 1000 cycles after lock were then within 0.1% of the right word at 29.999 and 30.0005 and within 0.9% at 28.8, 29.001, 29.4, 29.5, 30.2 and the slow and fast models. A second stage at a quarter of the step was tried and dropped, because it added about 250 cycles and did not make the word better. After a shifted start-up the windows that follow the first quiet one are now averaged too (see the note on the bias of the calibrated word).

## Exactly half

At NFRAC 0x8000 the residue takes only two values, and which two depends on where the band-search tracker left the accumulator. A sign-based update settles where the median errors of the two residue classes are equal, and the DTC's dither and shaped rounding do not give the two classes the same distribution. In the noise-free closed-loop testbench the word settled 1.2% low after a relock and stayed there, although it settled within 0.1% after the first lock. The logic bench's cold start at 29.5, with 0.5 ps of reference jitter, read −0.1 to −0.4%. Start-up now runs 1/16 away from one half, and in lock the word is held at exactly one half until the DCO has moved (see the note on the bias of the calibrated word).

## Sign against a square wave

All the filtering above went into the sign of the rebuilt error, which was compared with the sign of residue − 1/2. Near an integer that is a slow square wave, and the sign left out the absorbed phase, so the word still walked at ff and with the measured TDC thresholds. Tracking is now a linear correlation with the residue less its own 128-cycle average, as the note on the bias of the calibrated word describes. The filters of the absorbed phase and the 1024-cycle wait are unchanged.
