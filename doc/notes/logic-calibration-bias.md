# Bias of the calibrated word

The logic bench's cold start at 29.5 ended with the word 1.11% low and the case at 29.001 1.31% low, against a 1% limit, and the spur budget allows 0.4%. The runs below used the event-driven model at the planning fits (tt, ss, ff) with 0.5 ps of reference jitter, three seeds and 30000 cycles a run, and a build with the calibration's internal signals added to the trace. Three separate faults were found, one in tracking and two at start-up.

## Tracking against a square wave

Tracking took the sign of the rebuilt error (TDC code plus absorbed phase) and compared it with the sign of residue − 1/2. Near an integer that regressor is a slow square wave, one half period of it lasts 32768 cycles at 1 LSB, so any slow offset or skew in the sign of the rebuilt error moves the word steadily in one direction for the whole half period. The sign also threw the absorbed phase away, because the TDC's ±1 half step nearly always outweighs it, and near an integer the absorbed phase carries almost all the gain error. At ff the word walked 1.2 to 2.1% high at NFRAC 1 to 8. With the TDC thresholds of the measured tt block fit (half-width code 0, see the note on the TDC gain in lock) it walked 4 to 14% high and NFRAC 1 dropped lock.

Tracking is now a linear correlation of the rebuilt error with the residue less its own 128-cycle average, the same average that is taken off the error. An offset or drift of the rebuilt error then has nothing to correlate with, and near an integer only the cycles after each wrap of the residue move the word. The step is 1/256 DTC step for each half TDC step of rebuilt error and each DCO period of residue deviation, taken from a 10 by 11-bit product two fb edges after the conversion. Yosys maps eurilo_logic to 16176 cells, against 13884 before. With half-width code 0 at every corner (the measured tt fit, and the planning ss and ff fits with their first threshold moved to 6.36 and 3.88 ps), the words at NFRAC 1 to 8 went from +1.2 to +38% to between −0.30 and 0.00% in single runs of 30000 cycles.

## Lattice near one half

At NFRAC 0.5 the residue takes two fixed values. The phase error of each class can then only fall on a lattice of DTC steps (5.5 ps at tt), whose position relative to the other class is set by the DCO period and is smoothed only by about 1 ps of jitter and loop wander. In lock the TDC is a sign detector, so the correlation balances the two classes' lattice weights rather than their mean phase. With the word held fixed, the correlation crossed zero 1.25 to 1.75% below the right word at tt (seed 3). It crossed 0.9% below with 1 ps of jitter, 0.4% below with 2 ps and about 0.3% below with DITHER at 3 steps, so the jitter and the dither decide it and the logic cannot. Where tracking settled also depended on the accumulator pair that band search left. Over eight seeds a linear correlation ended between −0.9 and +0.4% at tt and between −1.8 and −0.2% at ss, and the sign-based one between −1.0 and −1.8% at tt.

Near one half the two-cycle average of the residue is used instead, which leaves out the part at half the reference rate and keeps the slow part. At exactly one half nothing else is left, so the word is held there until the integrator has moved more than 8 fine codes since lock, and only then tracked.

## Start-up stop point

Start-up stopped on the first window of 256 updates that was quiet, and took its mean. Coming from the reset word that mean still lags the approach, and the window average of a sign-sign loop at 1/16 step wanders by about 0.3% at tt and 0.4% at ss. At 0.5 the lattice above added up to 1.7%. Start-up calibration now runs 1/16 away from one half as it does near an integer, and after a shifted start-up the word is the mean of the windows that follow the first quiet one (1, 2 or 4 windows when the word is above 56, above 40 or below). This costs about 2.6 µs at tt and 10 µs at ss. At 29.001 the shifted fraction (NFRAC 4162) still reads about 0.6% low at tt. With the word held fixed this showed only where the fractional DTC code advances by nearly a whole step each cycle (NFRAC 4162 and 4224 at tt, not 4097, 4129 or 4352), which points to a slow tone of the error feedback in step with the residue. Tracking in lock removes it.

The DTC's INL was not a cause. With the planning INL tables the best straight line lies 0.17% (tt), 0.13% (ss) and 0.10% (ff) below the endpoint word that the bench uses, and the calibrated words settle there.

## Results

Word error in percent at the end of each run, the worst of three seeds. The supply move is 500 cycles after lock, the DCO 3 MHz slower and the DTC step 3% longer, and its error is against the moved word.

| Fraction | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| 29.001 | −1.06 | −0.17 | −0.58 | −0.27 | −1.18 | −0.12 |
| 29.001, supply moved | +0.57 | −0.20 | +1.16 | −0.22 | +1.03 | −0.07 |
| 29.999 | +0.37 | −0.18 | +0.65 | −0.26 | −0.13 | −0.10 |
| 29.999, supply moved | +0.89 | −0.19 | +0.40 | −0.24 | +1.08 | −0.06 |
| 30.0005 | +0.58 | −0.18 | +0.30 | −0.14 | −0.42 | −0.17 |
| NFRAC 13117 | −0.16 | −0.25 | −0.41 | −0.16 | −0.16 | −0.23 |
| NFRAC 13117, supply moved | +0.49 | +0.20 | −0.48 | −0.41 | −0.20 | −0.12 |
| 1 LSB | −0.24 | −0.27 | −1.20 | −0.30 | +2.13 | −0.22 |
| 2 LSB | −0.65 | −0.37 | −0.71 | +0.20 | +1.96 | −0.28 |
| 4 LSB | +0.32 | −0.33 | −0.17 | +0.09 | +1.64 | −0.27 |
| 8 LSB | +0.55 | −0.21 | −0.46 | −0.14 | +1.18 | −0.26 |
| 8 LSB, supply moved | +1.75 | +1.21 | +11.61 | +0.81 | +2.41 | +1.40 |
| 0.5 + 7 LSB | −0.71 | −0.40 | +0.42 | −0.35 | +0.15 | −0.19 |
| 29.5 | −1.77 | −0.18 | −0.65 | −0.24 | +0.32 | −0.40 |
| 29.5, supply moved | −1.30 | −1.15 | −0.65 | −0.30 | −0.42 | +0.08 |

Over the second half of the runs the word stayed within 0.4% except at 2 and 4 LSB and 0.5 + 7 LSB at tt (down to −0.48%), 0.5 + 7 LSB at ss (−0.46%), NFRAC 13117 at ss after the move (−0.49%) and 29.001 and 29.999 at ff after the move, which were still settling (+0.44%). Near an integer a 3% move was followed to within 0.4% in 50 to 130 µs. Two cases are still out of reach. At 8 LSB the residue wraps only every 8192 cycles, so about 270 µs after the move the word is still 0.8 to 1.4% high. At exactly one half the tracked word is only good to the lattice, −1.2% at tt and −0.5% at ss after the move.

The logic bench passes all 19 cases (cold_29p5 −0.02%, near_29p001 −0.34%, drift_29p5 −0.70%). Lock at 29.5 and tt now comes 15.8 µs after ENABLE instead of 10.6 µs, and fb_stopped locks again after 15.3 µs instead of 10.1 µs.

The model bench at tt, run by hand with the measured tt block fit and the same seeds, gave a worst spur of −40.4 dBc (NFRAC 8 after the supply move) against −18.3 dBc at NFRAC 2 and NFRAC 1 out of lock before. Every other fraction of the spur row is at −53.7 dBc or lower, and the gain words read −0.35 to −0.01%, except +0.92% at 8 LSB after the move. Its bandwidth row stays out of range (7.98 MHz worst against 8.40 MHz before), which is the TDC gain fault of the note on the TDC gain in lock. Its lock time at 29.5 rose from 7.55 to 8.23 µs without calibration, because the loop settles again after the return from the shifted fraction. The ss and ff rows were not run, because no measured fit of those corners was at hand.
